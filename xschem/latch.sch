v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
latch.sch   StrongARM latch, pMOS input pair, SR output
------------------------------------------------------------------} -1300 -1260 0 0 0.4 0.4 {layer=4}
L 4 -1360 -1320 1660 -1320 {}
L 4 -1360 360 1660 360 {}
L 4 -1360 -1320 -1360 360 {}
L 4 1660 -1320 1660 360 {}
C {devices/lab_pin.sym} -1300 -1000 0 0 {name=l96 sig_type=std_logic lab=lvdd}
C {devices/iopin.sym} -1300 0 0 1 {name=p6 lab=avss}
N -1300 -1000 1400 -1000 {}
N -1300 0 1400 0 {}

T {Strobe inverter} -1260 -1100 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -1300 -860 0 0 {name=p3 lab=strobe}
N -1300 -860 -1140 -860 {}
N -1140 -920 -1140 -800 {}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -920 0 0 {name=M25 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1100 -920 0 1 {name=l1 sig_type=std_logic lab=lvdd}
C {sky130_fd_pr/nfet_01v8.sym} -1120 -800 0 0 {name=M24 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1100 -800 0 1 {name=l2 sig_type=std_logic lab=avss}
N -1100 -1000 -1100 -950 {}
N -1100 -890 -1100 -830 {}
N -1100 -770 -1100 0 {}
N -1100 -860 -40 -860 {}
C {devices/lab_wire.sym} -700 -860 0 0 {name=l3 sig_type=std_logic lab=strobe_b}
T {wide pMOS raises
strobe_b in 0.15 ns,
so the resets close
as the strobe falls.
Long nMOS slows the
falling edge, so the
drain resets inject
less charge} -1260 -720 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -800 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -830 0 1 {name=l90 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} -900 -770 0 1 {name=l91 sig_type=std_logic lab=avss}
T {10 fF on strobe_b: the strobe's
edges, coupled through the
inverter, took strobe_b 0.19 V
below avss (ss) and 0.15 V above
avdd; now 0.13 and 0.06 V} -980 -540 0 0 0.2 0.2 {layer=13}

T {Input pair and tail} -160 -1100 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} -20 -860 0 0 {name=M3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -860 0 1 {name=l4 sig_type=std_logic lab=lvdd}
N 0 -1000 0 -890 {}
N 0 -830 0 -780 {}
N -200 -780 0 -780 {}
N 0 -780 200 -780 {}
T {tail switch, strong
enough to decide fast} 120 -960 0 0 0.2 0.2 {layer=13}
C {devices/ipin.sym} -800 -750 0 0 {name=p1 lab=pre_p}
N -800 -750 -240 -750 {}
C {devices/ipin.sym} -800 -690 0 0 {name=p2 lab=pre_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -750 0 0 {name=M1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -200 -750 0 1 {name=l5 sig_type=std_logic lab=lvdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -750 0 1 {name=M2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 -750 0 0 {name=l6 sig_type=std_logic lab=lvdd}
C {devices/lab_pin.sym} 240 -750 0 1 {name=l7 sig_type=std_logic lab=pre_n}
T {lvt pMOS pair, 4 um^2 for offset.
Near cut-off at the preamp's output
level and off where an input sits at
avdd, so little channel charge kicks
back into pre_p and pre_n} 340 -860 0 0 0.2 0.2 {layer=13}

T {Regenerative pair} -120 -490 0 0 0.3 0.3 {layer=8}
N -200 -720 -200 -580 {}
N 200 -720 200 -580 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -550 0 1 {name=M4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -550 0 0 {name=l8 sig_type=std_logic lab=lvdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 -550 0 0 {name=M5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -550 0 1 {name=l9 sig_type=std_logic lab=lvdd}
N -200 -520 -200 -280 {}
N 200 -520 200 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -250 0 1 {name=M6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -250 0 0 {name=l10 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -250 0 0 {name=M7 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l11 sig_type=std_logic lab=avss}
N -200 -220 -200 0 {}
N 200 -220 200 0 {}
N -160 -550 -160 -250 {}
N 160 -550 160 -250 {}
N -160 -440 200 -360 {}
N 160 -440 -200 -360 {}
T {short channels for
regeneration speed} -100 -150 0 0 0.2 0.2 {layer=13}
N -200 -460 -300 -460 {}
C {devices/lab_pin.sym} -300 -460 0 0 {name=l12 sig_type=std_logic lab=latch_n}
N 200 -460 300 -460 {}
C {devices/lab_pin.sym} 300 -460 0 1 {name=l13 sig_type=std_logic lab=latch_p}

T {Resets} -560 -720 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -480 -620 0 0 {name=M10 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N -460 -650 -200 -650 {}
C {devices/lab_pin.sym} -500 -620 0 0 {name=l14 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} -460 -620 0 1 {name=l15 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -460 -590 0 0 {name=l16 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -480 -370 0 0 {name=M8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N -460 -400 -200 -400 {}
C {devices/lab_pin.sym} -500 -370 0 0 {name=l17 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} -460 -370 0 1 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -460 -340 0 0 {name=l19 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -620 0 1 {name=M11 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 -650 200 -650 {}
C {devices/lab_pin.sym} 500 -620 0 1 {name=l20 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 460 -620 0 0 {name=l21 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 460 -590 0 1 {name=l22 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -370 0 1 {name=M9 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 -400 200 -400 {}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l23 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 460 -370 0 0 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 460 -340 0 1 {name=l25 sig_type=std_logic lab=avss}
T {latch nodes and pair drains
low while the strobe is low,
so no decision is remembered.
Minimum width on the drains
limits the charge they inject} -760 -280 0 0 0.2 0.2 {layer=13}

T {Set and reset inverters} 760 -1100 0 0 0.3 0.3 {layer=8}
C {devices/lab_pin.sym} 760 -770 0 0 {name=l26 sig_type=std_logic lab=latch_p}
N 760 -770 860 -770 {}
N 860 -880 860 -660 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -880 0 0 {name=M12 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -880 0 1 {name=l27 sig_type=std_logic lab=lvdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 -660 0 0 {name=M13 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -660 0 1 {name=l28 sig_type=std_logic lab=avss}
N 900 -1000 900 -910 {}
N 900 -850 900 -690 {}
N 900 -630 900 -540 {}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l29 sig_type=std_logic lab=latch_n}
N 760 -270 860 -270 {}
N 860 -380 860 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -380 0 0 {name=M14 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l30 sig_type=std_logic lab=lvdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 -160 0 0 {name=M15 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l31 sig_type=std_logic lab=avss}
N 900 -460 900 -410 {}
N 900 -350 900 -190 {}
N 900 -130 900 0 {}
N 820 -540 1400 -540 {}
C {devices/lab_pin.sym} 820 -540 0 0 {name=l32 sig_type=std_logic lab=avss}
N 820 -460 1400 -460 {}
C {devices/lab_pin.sym} 820 -460 0 0 {name=l33 sig_type=std_logic lab=lvdd}
T {one inverter on each
latch node, equal load
in every state. pMOS
twice the nMOS puts the
threshold at mid-rail} 560 -150 0 0 0.2 0.2 {layer=13}

T {Output SR latch} 1080 -1100 0 0 0.3 0.3 {layer=8}
N 900 -770 1060 -770 {}
N 1060 -880 1060 -640 {}
N 1060 -880 1080 -880 {}
N 1060 -640 1180 -640 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -880 0 0 {name=M16 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -880 0 1 {name=l34 sig_type=std_logic lab=lvdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -880 0 1 {name=M17 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -880 0 0 {name=l35 sig_type=std_logic lab=lvdd}
C {devices/lab_pin.sym} 1360 -880 0 1 {name=l36 sig_type=std_logic lab=comp_b}
N 1120 -1000 1120 -910 {}
N 1320 -1000 1320 -910 {}
N 1120 -850 1120 -810 {}
N 1320 -850 1320 -810 {}
N 1120 -810 1320 -810 {}
N 1220 -810 1220 -770 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -740 0 1 {name=M18 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -740 0 0 {name=l37 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1260 -740 0 1 {name=l38 sig_type=std_logic lab=comp_b}
N 1220 -710 1220 -700 {}
N 1220 -700 1220 -670 {}
N 1220 -700 1400 -700 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -670 0 0 {name=C12 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -640 0 1 {name=l100 sig_type=std_logic lab=avss}
T {smallest MIM (capm.1), 2.8 fF.
M19's channel charge took the
bare 1.8 fF stack node 0.19 V
below avss at ss. Now at most
0.10 V at any corner} 1300 -625 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -640 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -640 0 1 {name=l39 sig_type=std_logic lab=avss}
N 1220 -610 1220 -540 {}
N 1320 -810 1500 -810 {}
C {devices/opin.sym} 1500 -810 0 0 {name=p4 lab=comp}
N 900 -270 1060 -270 {}
N 1060 -380 1060 -140 {}
N 1060 -380 1080 -380 {}
N 1060 -140 1180 -140 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=M20 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l40 sig_type=std_logic lab=lvdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -380 0 1 {name=M21 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l41 sig_type=std_logic lab=lvdd}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l42 sig_type=std_logic lab=comp}
N 1120 -460 1120 -410 {}
N 1320 -460 1320 -410 {}
N 1120 -350 1120 -310 {}
N 1320 -350 1320 -310 {}
N 1120 -310 1320 -310 {}
N 1220 -310 1220 -270 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -240 0 1 {name=M22 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l43 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=l44 sig_type=std_logic lab=comp}
N 1220 -210 1220 -200 {}
N 1220 -200 1220 -170 {}
N 1220 -200 1400 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -170 0 0 {name=C13 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -140 0 1 {name=l101 sig_type=std_logic lab=avss}
T {as C12, for M23} 1300 -105 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M23 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l45 sig_type=std_logic lab=avss}
N 1220 -110 1220 0 {}
N 1320 -310 1460 -310 {}
C {devices/lab_pin.sym} 1460 -310 0 1 {name=l46 sig_type=std_logic lab=comp_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -720 0 0 {name=C2 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -750 0 1 {name=l92 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1580 -690 0 1 {name=l93 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -220 0 0 {name=C3 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -250 0 1 {name=l94 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 1580 -190 0 1 {name=l95 sig_type=std_logic lab=avss}
T {6 fF on each output, so that
the stack nodes stay within
0.2 V of the rails with comp
unloaded, as the controller's
input bridge leaves it} 1420 -530 0 0 0.2 0.2 {layer=13}
T {cross-coupled NANDs hold comp
while the strobe is low. The
feedback gate sits next to the
output, which keeps the stack
node within the rails. 0.84 um
throughout, so two series nMOS
match one pMOS as in the
inverters} 1440 -980 0 0 0.2 0.2 {layer=13}

T {Supply filter} -1260 90 0 0 0.3 0.3 {layer=8}
C {devices/iopin.sym} -1300 140 0 1 {name=p5 lab=avdd}
N -1300 140 -1200 140 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1200 170 0 0 {name=R1 L=37.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -1220 170 0 0 {name=l97 sig_type=std_logic lab=avss}
T {about 35 kOhm: with the 8 pF below,
a 0.3 us reservoir, so each decision's
0.1 to 0.4 pC reaches avdd spread over
a microsecond (12 mV droop per 0.1 pC),
not in the 10 ns that the latch takes} -1170 230 0 0 0.2 0.2 {layer=13}
N -1200 200 -1040 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 230 0 0 {name=C4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -920 230 0 0 {name=C5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -1040 200 -920 200 {}
N -1040 260 -920 260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 230 0 0 {name=C6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -920 200 -800 200 {}
N -920 260 -800 260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 230 0 0 {name=C7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -800 200 -680 200 {}
N -800 260 -680 260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 230 0 0 {name=C8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -680 200 -560 200 {}
N -680 260 -560 260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 230 0 0 {name=C9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -560 200 -440 200 {}
N -560 260 -440 260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 230 0 0 {name=C10 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -440 200 -320 200 {}
N -440 260 -320 260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 230 0 0 {name=C11 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N -320 200 -200 200 {}
N -320 260 -200 260 {}
C {devices/lab_pin.sym} -200 200 0 1 {name=l98 sig_type=std_logic lab=lvdd}
C {devices/lab_pin.sym} -200 260 0 1 {name=l99 sig_type=std_logic lab=avss}
T {eight 1 pF units} -800 290 0 0 0.2 0.2 {layer=13}
