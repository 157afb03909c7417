v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
refsw.sch   reference divider and polarity switches
------------------------------------------------------------------} -460 -330 0 0 0.4 0.4 {layer=4}
L 4 -520 -380 2300 -380 {}
L 4 -520 1780 2300 1780 {}
L 4 -520 -380 -520 1780 {}
L 4 2300 -380 2300 1780 {}

T {Ports} -460 -200 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=vrefp}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=vrefn}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -300 20 0 1 {name=p4 lab=x1p}
C {devices/iopin.sym} -300 60 0 1 {name=p5 lab=x1n}
C {devices/iopin.sym} -300 100 0 1 {name=p6 lab=x2p}
C {devices/iopin.sym} -300 140 0 1 {name=p7 lab=x2n}
C {devices/iopin.sym} -300 180 0 1 {name=p8 lab=y2p}
C {devices/iopin.sym} -300 220 0 1 {name=p9 lab=y2n}
C {devices/iopin.sym} -300 260 0 1 {name=p10 lab=sump}
C {devices/iopin.sym} -300 300 0 1 {name=p11 lab=sumn}
C {devices/ipin.sym} -300 360 0 0 {name=p12 lab=sl}
C {devices/ipin.sym} -300 400 0 0 {name=p13 lab=slb}
C {devices/ipin.sym} -300 440 0 0 {name=p14 lab=p1}
C {devices/ipin.sym} -300 480 0 0 {name=p15 lab=p1b}
C {devices/ipin.sym} -300 520 0 0 {name=p16 lab=p2}
C {devices/ipin.sym} -300 560 0 0 {name=p17 lab=p2b}
C {devices/ipin.sym} -300 600 0 0 {name=p18 lab=p2a}
C {devices/ipin.sym} -300 640 0 0 {name=p19 lab=p2ab}
C {devices/ipin.sym} -300 680 0 0 {name=p20 lab=p2s}
C {devices/ipin.sym} -300 720 0 0 {name=p21 lab=p2sb}
C {devices/ipin.sym} -300 760 0 0 {name=p40 lab=p1l}
C {devices/ipin.sym} -300 800 0 0 {name=p41 lab=p1lb}
C {devices/iopin.sym} -300 780 0 1 {name=p22 lab=avdd}
C {devices/iopin.sym} -300 820 0 1 {name=p23 lab=avss}

T {C1 reference charge} -40 -200 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNrefp L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 2 0 {name=MPrefp L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 0 0 1 {name=l3 sig_type=std_logic lab=slb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=avdd}
N 20 -50 20 -30 {}
N 300 -50 300 -30 {}
N 20 30 20 50 {}
N 300 30 300 50 {}
N 20 -50 300 -50 {}
N 20 50 300 50 {}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l5 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 300 50 0 1 {name=l6 sig_type=std_logic lab=x1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNrefn L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 2 0 {name=MPrefn L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l9 sig_type=std_logic lab=slb}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=avdd}
N 820 -50 820 -30 {}
N 1100 -50 1100 -30 {}
N 820 30 820 50 {}
N 1100 30 1100 50 {}
N 820 -50 1100 -50 {}
N 820 50 1100 50 {}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l11 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l12 sig_type=std_logic lab=x1n}
T {same size as the X2 reset
switches, so the switch loads
on X1 and X2 match} 1300 -40 0 0 0.2 0.2 {layer=13}

T {C1 to C2 share} -40 130 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNsharep L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 300 2 0 {name=MPsharep L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 300 0 1 {name=l15 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 300 300 0 0 {name=l16 sig_type=std_logic lab=avdd}
N 20 250 20 270 {}
N 300 250 300 270 {}
N 20 330 20 350 {}
N 300 330 300 350 {}
N 20 250 300 250 {}
N 20 350 300 350 {}
C {devices/lab_pin.sym} 300 250 0 1 {name=l17 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 300 350 0 1 {name=l18 sig_type=std_logic lab=x2p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MNsharen L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l19 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 820 300 0 1 {name=l20 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 300 2 0 {name=MPsharen L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 300 0 1 {name=l21 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l22 sig_type=std_logic lab=avdd}
N 820 250 820 270 {}
N 1100 250 1100 270 {}
N 820 330 820 350 {}
N 1100 330 1100 350 {}
N 820 250 1100 250 {}
N 820 350 1100 350 {}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l23 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l24 sig_type=std_logic lab=x2n}
T {one switch between X1 and X2,
so its junctions load both alike.
Share and cross at the minimum settle
C1 in series with C2 through 52 kOhm
at 0.9 V at ss_1v62_0c in 26 ns, a
tenth of Phi2 at 1.7 MHz. Wider, their
channel charge grows the step error} 1300 260 0 0 0.2 0.2 {layer=13}

T {C2 reset} -40 430 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNrstxp L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 600 2 0 {name=MPrstxp L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 600 0 1 {name=l27 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 300 600 0 0 {name=l28 sig_type=std_logic lab=avdd}
N 20 550 20 570 {}
N 300 550 300 570 {}
N 20 630 20 650 {}
N 300 630 300 650 {}
N 20 550 300 550 {}
N 20 650 300 650 {}
C {devices/lab_pin.sym} 300 550 0 1 {name=l29 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 300 650 0 1 {name=l30 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MNrstxn L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l32 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 600 2 0 {name=MPrstxn L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l33 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l34 sig_type=std_logic lab=avdd}
N 820 550 820 570 {}
N 1100 550 1100 570 {}
N 820 630 820 650 {}
N 1100 630 1100 650 {}
N 820 550 1100 550 {}
N 820 650 1100 650 {}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l35 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 1100 650 0 1 {name=l36 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNrstyp L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l37 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l38 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 800 2 0 {name=MPrstyp L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 800 0 1 {name=l39 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 300 800 0 0 {name=l40 sig_type=std_logic lab=avdd}
N 20 750 20 770 {}
N 300 750 300 770 {}
N 20 830 20 850 {}
N 300 830 300 850 {}
N 20 750 300 750 {}
N 20 850 300 850 {}
C {devices/lab_pin.sym} 300 750 0 1 {name=l41 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 300 850 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MNrstyn L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l43 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 800 0 1 {name=l44 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 800 2 0 {name=MPrstyn L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 800 0 1 {name=l45 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l46 sig_type=std_logic lab=avdd}
N 820 750 820 770 {}
N 1100 750 1100 770 {}
N 820 830 820 850 {}
N 1100 830 1100 850 {}
N 820 750 1100 750 {}
N 820 850 1100 850 {}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l47 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l48 sig_type=std_logic lab=vcm}
T {X2 switch mirrors the reference
switch on X1. The Y2 switch sits on
the summing-side plate and carries
no ratio weight. Twice the minimum:
12.4 kOhm a gate at 0.9 V at
ss_1v62_0c, so C2 resets through
25 kOhm in 25 ns, under a tenth of
the 268 ns Phi1 at 1.7 MHz} 1300 560 0 0 0.2 0.2 {layer=13}

T {Add polarity} -40 930 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MNaddp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l49 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l50 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1100 2 0 {name=MPaddp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l51 sig_type=std_logic lab=p2ab}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l52 sig_type=std_logic lab=avdd}
N 20 1050 20 1070 {}
N 300 1050 300 1070 {}
N 20 1130 20 1150 {}
N 300 1130 300 1150 {}
N 20 1050 300 1050 {}
N 20 1150 300 1150 {}
C {devices/lab_pin.sym} 300 1050 0 1 {name=l53 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l54 sig_type=std_logic lab=sump}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=MNaddn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l55 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l56 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1100 2 0 {name=MPaddn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1100 0 1 {name=l57 sig_type=std_logic lab=p2ab}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l58 sig_type=std_logic lab=avdd}
N 820 1050 820 1070 {}
N 1100 1050 1100 1070 {}
N 820 1130 820 1150 {}
N 1100 1130 1100 1150 {}
N 820 1050 1100 1050 {}
N 820 1150 1100 1150 {}
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l59 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 1100 1150 0 1 {name=l60 sig_type=std_logic lab=sumn}
T {add and subtract switches put one
gate of each polarity on both summing
nodes, so their injection stays
common mode} 1300 1060 0 0 0.2 0.2 {layer=13}

T {Subtract polarity} -40 1230 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MNsubp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l61 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l62 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1400 2 0 {name=MPsubp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l63 sig_type=std_logic lab=p2sb}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l64 sig_type=std_logic lab=avdd}
N 20 1350 20 1370 {}
N 300 1350 300 1370 {}
N 20 1430 20 1450 {}
N 300 1430 300 1450 {}
N 20 1350 300 1350 {}
N 20 1450 300 1450 {}
C {devices/lab_pin.sym} 300 1350 0 1 {name=l65 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 300 1450 0 1 {name=l66 sig_type=std_logic lab=sumn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=MNsubn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l67 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l68 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1400 2 0 {name=MPsubn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=l69 sig_type=std_logic lab=p2sb}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l70 sig_type=std_logic lab=avdd}
N 820 1350 820 1370 {}
N 1100 1350 1100 1370 {}
N 820 1430 820 1450 {}
N 1100 1430 1100 1450 {}
N 820 1350 1100 1350 {}
N 820 1450 1100 1450 {}
C {devices/lab_pin.sym} 1100 1350 0 1 {name=l71 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 1100 1450 0 1 {name=l72 sig_type=std_logic lab=sump}

T {Wire estimates} -40 1530 0 0 0.3 0.3 {layer=8}
C {capa.sym} 0 1680 0 0 {name=Cest_x1p m=1 value=8f}
N 0 1650 0 1630 {}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l73 sig_type=std_logic lab=x1p}
N 0 1710 0 1730 {}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l74 sig_type=std_logic lab=avss}
C {capa.sym} 200 1680 0 0 {name=Cest_x1n m=1 value=8f}
N 200 1650 200 1630 {}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l75 sig_type=std_logic lab=x1n}
N 200 1710 200 1730 {}
C {devices/lab_pin.sym} 200 1730 0 1 {name=l76 sig_type=std_logic lab=avss}
C {capa.sym} 400 1680 0 0 {name=Cest_x2p m=1 value=8f}
N 400 1650 400 1630 {}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l77 sig_type=std_logic lab=x2p}
N 400 1710 400 1730 {}
C {devices/lab_pin.sym} 400 1730 0 1 {name=l78 sig_type=std_logic lab=avss}
C {capa.sym} 600 1680 0 0 {name=Cest_x2n m=1 value=8f}
N 600 1650 600 1630 {}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l79 sig_type=std_logic lab=x2n}
N 600 1710 600 1730 {}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l80 sig_type=std_logic lab=avss}
C {capa.sym} 800 1680 0 0 {name=Cest_y2p m=1 value=8f}
N 800 1650 800 1630 {}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l81 sig_type=std_logic lab=y2p}
N 800 1710 800 1730 {}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l82 sig_type=std_logic lab=avss}
C {capa.sym} 1000 1680 0 0 {name=Cest_y2n m=1 value=8f}
N 1000 1650 1000 1630 {}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l83 sig_type=std_logic lab=y2n}
N 1000 1710 1000 1730 {}
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l84 sig_type=std_logic lab=avss}
T {8 fF on every plate, equal on X1
and X2, until the block is drawn} 1300 1650 0 0 0.2 0.2 {layer=13}

T {Y2 short} 1760 630 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=MNshy L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l90 sig_type=std_logic lab=p1l}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l91 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 800 2 0 {name=MPshy L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l92 sig_type=std_logic lab=p1lb}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l93 sig_type=std_logic lab=avdd}
N 1820 750 1820 770 {}
N 2100 750 2100 770 {}
N 1820 830 1820 850 {}
N 2100 830 2100 850 {}
N 1820 750 2100 750 {}
N 1820 850 2100 850 {}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l94 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 2100 850 0 1 {name=l95 sig_type=std_logic lab=y2n}
T {closed with p1 and opened one delay
stage after it, so the resets' mismatched
channel charge is shared between the
sides before the plates float, and the
polarity cross finds no difference to
turn into a step error. One gate splits
its own charge evenly, so it stays at the
minimum: 26 kOhm into the 30 fF of each
plate equalizes them in under 1 ns} 1760 890 0 0 0.2 0.2 {layer=13}
