v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
preamp.sch   two-stage comparator preamplifier with offset storage
------------------------------------------------------------------} -2500 -1440 0 0 0.4 0.4 {layer=4}
L 4 -2620 -1500 2360 -1500 {}
L 4 -2620 100 2360 100 {}
L 4 -2620 -1500 -2620 100 {}
L 4 2360 -1500 2360 100 {}

T {Phases, bias and vcm} -2560 -1300 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -2500 -1220 0 0 {name=p4 lab=az}
C {devices/ipin.sym} -2500 -1180 0 0 {name=p5 lab=azb}
C {devices/ipin.sym} -2500 -1140 0 0 {name=p6 lab=conv}
C {devices/ipin.sym} -2500 -1100 0 0 {name=p7 lab=convb}
C {devices/ipin.sym} -2200 -1220 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -2200 -1180 0 0 {name=p10 lab=nbias}
C {devices/ipin.sym} -2200 -1140 0 0 {name=p11 lab=pbias}

T {Input and vcm switches} -2360 -840 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -2500 -540 0 0 {name=p1 lab=inp}
N -2500 -540 -2000 -540 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2300 -590 0 0 {name=M26 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2320 -590 0 0 {name=l1 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} -2280 -590 0 1 {name=l2 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1980 -590 2 0 {name=M27 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1960 -590 0 1 {name=l3 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} -2000 -590 0 0 {name=l4 sig_type=std_logic lab=avdd}
N -2280 -640 -2280 -620 {}
N -2000 -640 -2000 -620 {}
N -2280 -560 -2280 -540 {}
N -2000 -560 -2000 -540 {}
N -2280 -640 -1200 -640 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1700 -590 0 0 {name=M30 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1720 -590 0 0 {name=l5 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -1680 -590 0 1 {name=l6 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1380 -590 2 0 {name=M31 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1360 -590 0 1 {name=l7 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -1400 -590 0 0 {name=l8 sig_type=std_logic lab=avdd}
N -1680 -640 -1680 -620 {}
N -1400 -640 -1400 -620 {}
N -1680 -560 -1680 -540 {}
N -1400 -560 -1400 -540 {}
N -1680 -540 -1400 -540 {}
C {devices/lab_pin.sym} -1400 -540 0 1 {name=l9 sig_type=std_logic lab=vcm}
T {input switches settle the plate in a few
ns through 3 kOhm. The pMOS conducts at the
top of the 0.5 to 1.3 V range. The vcm
switches are the same size} -2360 -470 0 0 0.2 0.2 {layer=13}

C {devices/ipin.sym} -2500 -40 0 0 {name=p2 lab=inn}
N -2500 -40 -2000 -40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2300 -90 0 0 {name=M28 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2320 -90 0 0 {name=l10 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} -2280 -90 0 1 {name=l11 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1980 -90 2 0 {name=M29 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1960 -90 0 1 {name=l12 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} -2000 -90 0 0 {name=l13 sig_type=std_logic lab=avdd}
N -2280 -140 -2280 -120 {}
N -2000 -140 -2000 -120 {}
N -2280 -60 -2280 -40 {}
N -2000 -60 -2000 -40 {}
N -2280 -140 -1200 -140 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1700 -90 0 0 {name=M32 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1720 -90 0 0 {name=l14 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -1680 -90 0 1 {name=l15 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1380 -90 2 0 {name=M33 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1360 -90 0 1 {name=l16 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -1400 -90 0 0 {name=l17 sig_type=std_logic lab=avdd}
N -1680 -140 -1680 -120 {}
N -1400 -140 -1400 -120 {}
N -1680 -60 -1680 -40 {}
N -1400 -60 -1400 -40 {}
N -1680 -40 -1400 -40 {}
C {devices/lab_pin.sym} -1400 -40 0 1 {name=l18 sig_type=std_logic lab=vcm}
T {mirror of the inp side} -2360 30 0 0 0.2 0.2 {layer=13}

T {Storage capacitors} -1300 -860 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -670 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N -1200 -700 -1200 -740 {}
N -1200 -740 260 -740 {}
C {devices/lab_wire.sym} -360 -740 0 0 {name=l19 sig_type=std_logic lab=gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -170 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N -1200 -200 -1200 -240 {}
N -1200 -240 -600 -240 {}
C {devices/lab_pin.sym} -600 -240 0 1 {name=l20 sig_type=std_logic lab=gate_n}
T {0.52 pF each for kT/C,
bottom plate on the
driven side} -1300 -470 0 0 0.2 0.2 {layer=13}

T {Offset storage T switches} -1000 -840 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -690 0 0 {name=M34 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1020 -690 0 0 {name=l21 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -980 -690 0 1 {name=l22 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -690 2 0 {name=M35 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -660 -690 0 1 {name=l23 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -700 -690 0 0 {name=l24 sig_type=std_logic lab=avdd}
N -980 -740 -980 -720 {}
N -700 -740 -700 -720 {}
N -980 -660 -980 -620 {}
N -700 -660 -700 -620 {}
N -980 -620 -200 -620 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -570 0 0 {name=M38 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1020 -570 0 0 {name=l25 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -980 -570 0 1 {name=l26 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -570 2 0 {name=M39 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -660 -570 0 1 {name=l27 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -700 -570 0 0 {name=l28 sig_type=std_logic lab=avdd}
N -980 -620 -980 -600 {}
N -700 -620 -700 -600 {}
N -980 -540 -980 -520 {}
N -700 -540 -700 -520 {}
N -980 -520 -700 -520 {}
C {devices/lab_pin.sym} -980 -520 0 0 {name=l29 sig_type=std_logic lab=mid_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -570 0 0 {name=M42 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 -570 0 0 {name=l30 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -480 -570 0 1 {name=l31 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -570 2 0 {name=M43 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 -570 0 1 {name=l32 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -200 -570 0 0 {name=l33 sig_type=std_logic lab=avdd}
N -480 -620 -480 -600 {}
N -200 -620 -200 -600 {}
N -480 -540 -480 -520 {}
N -200 -540 -200 -520 {}
N -480 -520 -200 -520 {}
C {devices/lab_pin.sym} -200 -520 0 1 {name=l34 sig_type=std_logic lab=vcm}
T {inner nMOS minimum size, least junction on
the held gate. Inner pMOS L=2 leaks little when
the gate swings up at ff. The outer half leaks
from a saturated mid node into the middle node,
which the ties hold at vcm. The ties close on
azb, not conv, so the middle node is held from
the moment az opens: floating through the gap
to conv, it was kicked 0.34 V above avdd at ff.
They close only after the T halves open (the
node sits above vcm), so the held gate never
sees vcm} -1000 -470 0 0 0.2 0.2 {layer=13}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -190 0 0 {name=M36 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1020 -190 0 0 {name=l35 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -980 -190 0 1 {name=l36 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -190 2 0 {name=M37 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -660 -190 0 1 {name=l37 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -700 -190 0 0 {name=l38 sig_type=std_logic lab=avdd}
N -980 -240 -980 -220 {}
N -700 -240 -700 -220 {}
N -980 -160 -980 -120 {}
N -700 -160 -700 -120 {}
N -980 -120 -200 -120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -70 0 0 {name=M40 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1020 -70 0 0 {name=l39 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -980 -70 0 1 {name=l40 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -70 2 0 {name=M41 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -660 -70 0 1 {name=l41 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -700 -70 0 0 {name=l42 sig_type=std_logic lab=avdd}
N -980 -120 -980 -100 {}
N -700 -120 -700 -100 {}
N -980 -40 -980 -20 {}
N -700 -40 -700 -20 {}
N -980 -20 -700 -20 {}
C {devices/lab_pin.sym} -980 -20 0 0 {name=l43 sig_type=std_logic lab=mid_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -70 0 0 {name=M44 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 -70 0 0 {name=l44 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l45 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -70 2 0 {name=M45 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 -70 0 1 {name=l46 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l47 sig_type=std_logic lab=avdd}
N -480 -120 -480 -100 {}
N -200 -120 -200 -100 {}
N -480 -40 -480 -20 {}
N -200 -40 -200 -20 {}
N -480 -20 -200 -20 {}
C {devices/lab_pin.sym} -200 -20 0 1 {name=l48 sig_type=std_logic lab=vcm}
T {mirror of the gate_p side} -1000 30 0 0 0.2 0.2 {layer=13}

C {devices/iopin.sym} 0 -1000 0 1 {name=p12 lab=avdd}
C {devices/iopin.sym} 0 -260 0 1 {name=p13 lab=avss}
N 0 -1000 2300 -1000 {}
N 0 -260 2300 -260 {}

T {First stage} 380 -1120 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 80 -930 0 0 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -930 0 1 {name=l49 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 -850 0 0 {name=M6 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -850 0 1 {name=l50 sig_type=std_logic lab=avdd}
N 100 -1000 100 -960 {}
N 100 -900 100 -880 {}
N 100 -820 300 -820 {}
N 60 -930 60 -850 {}
N 60 -890 20 -890 {}
C {devices/lab_pin.sym} 20 -890 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -930 0 0 {name=M4 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -930 0 1 {name=l52 sig_type=std_logic lab=avdd}
N 300 -1000 300 -960 {}
N 260 -930 260 -870 {}
N 260 -870 300 -870 {}
N 300 -900 300 -770 {}
N 300 -800 380 -800 {}
C {devices/lab_pin.sym} 380 -800 0 1 {name=l53 sig_type=std_logic lab=mid_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -740 0 0 {name=M1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -740 0 1 {name=l54 sig_type=std_logic lab=avss}
N 300 -710 300 -680 {}
N 300 -680 500 -680 {}
N 500 -680 700 -680 {}
N 700 -710 700 -680 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -650 0 0 {name=M3 L=2 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -650 0 0 {name=l55 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 -650 0 1 {name=l56 sig_type=std_logic lab=avss}
N 500 -620 500 -260 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -740 0 1 {name=M2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -740 0 0 {name=l57 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 740 -740 0 1 {name=l58 sig_type=std_logic lab=gate_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -930 0 1 {name=M5 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -930 0 0 {name=l59 sig_type=std_logic lab=avdd}
N 700 -1000 700 -960 {}
N 740 -930 740 -870 {}
N 740 -870 700 -870 {}
N 700 -900 700 -770 {}
N 700 -800 620 -800 {}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l60 sig_type=std_logic lab=mid_p}
C {sky130_fd_pr/pfet_01v8.sym} 920 -930 0 1 {name=M9 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -930 0 0 {name=l61 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 -850 0 1 {name=M8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -850 0 0 {name=l62 sig_type=std_logic lab=avdd}
N 900 -1000 900 -960 {}
N 900 -900 900 -880 {}
N 900 -820 700 -820 {}
N 940 -930 940 -850 {}
N 940 -890 980 -890 {}
C {devices/lab_pin.sym} 980 -890 0 1 {name=l63 sig_type=std_logic lab=pbias}
T {pair: lvt in weak inversion, keeps the
tail headroom at ss. Tail: 1.2 uA.
Diodes: small W/L lowers the az level,
so the held gate stays below avdd at ff.
Sources: two stacked units give 0.47 uA,
78% of the branch; a single W=0.8 device
mirrors 30% high} 40 -590 0 0 0.2 0.2 {layer=13}

T {Second stage} 1500 -1120 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -930 0 0 {name=M25 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -930 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -850 0 0 {name=M24 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -850 0 1 {name=l65 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -770 0 0 {name=M23 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -770 0 1 {name=l66 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -690 0 0 {name=M22 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -690 0 1 {name=l67 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -610 0 0 {name=M21 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -610 0 1 {name=l68 sig_type=std_logic lab=avdd}
N 1300 -1000 1300 -960 {}
N 1300 -900 1300 -880 {}
N 1300 -820 1300 -800 {}
N 1300 -740 1300 -720 {}
N 1300 -660 1300 -640 {}
N 1300 -580 1500 -580 {}
N 1260 -930 1260 -610 {}
N 1260 -770 1220 -770 {}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l69 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -930 0 0 {name=M15 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -930 0 1 {name=l70 sig_type=std_logic lab=avdd}
N 1500 -1000 1500 -960 {}
N 1460 -930 1460 -870 {}
N 1460 -870 1500 -870 {}
N 1500 -900 1500 -520 {}
N 1500 -700 1580 -700 {}
C {devices/opin.sym} 1580 -700 0 0 {name=p8 lab=pre_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -490 0 0 {name=M11 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -490 0 0 {name=l71 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1500 -490 0 1 {name=l72 sig_type=std_logic lab=avss}
N 1500 -460 1500 -430 {}
N 1500 -430 1700 -430 {}
N 1700 -430 1900 -430 {}
N 1900 -460 1900 -430 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -400 0 0 {name=M12 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l73 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -320 0 0 {name=M13 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l74 sig_type=std_logic lab=avss}
N 1700 -370 1700 -350 {}
N 1700 -290 1700 -260 {}
N 1660 -400 1660 -320 {}
N 1660 -360 1620 -360 {}
C {devices/lab_pin.sym} 1620 -360 0 0 {name=l75 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -490 0 1 {name=M10 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -490 0 1 {name=l76 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1900 -490 0 0 {name=l77 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -930 0 1 {name=M14 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -930 0 0 {name=l78 sig_type=std_logic lab=avdd}
N 1900 -1000 1900 -960 {}
N 1940 -930 1940 -870 {}
N 1940 -870 1900 -870 {}
N 1900 -900 1900 -520 {}
N 1900 -700 1820 -700 {}
C {devices/opin.sym} 1820 -700 0 1 {name=p9 lab=pre_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -610 0 0 {name=C3 model=cap_mim_m3_1 W=2.74 L=2.74 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -640 0 1 {name=l85 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1640 -580 0 1 {name=l86 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -610 0 0 {name=C4 model=cap_mim_m3_1 W=2.74 L=2.74 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -640 0 1 {name=l87 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1760 -580 0 1 {name=l88 sig_type=std_logic lab=avss}
T {15 fF on each output: the
second pole, 10.6 MHz, sets the
noise bandwidth at the strobe.
Decision noise 295 to 259 uV at
tt; time constant 52 to 80 ns at
ss_1v62_70c (budget 100 ns)} 1540 -240 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -930 0 1 {name=M20 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -930 0 0 {name=l79 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -850 0 1 {name=M19 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -850 0 0 {name=l80 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -770 0 1 {name=M18 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -770 0 0 {name=l81 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -690 0 1 {name=M17 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -690 0 0 {name=l82 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -610 0 1 {name=M16 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -610 0 0 {name=l83 sig_type=std_logic lab=avdd}
N 2100 -1000 2100 -960 {}
N 2100 -900 2100 -880 {}
N 2100 -820 2100 -800 {}
N 2100 -740 2100 -720 {}
N 2100 -660 2100 -640 {}
N 2100 -580 1900 -580 {}
N 2140 -930 2140 -610 {}
N 2140 -770 2180 -770 {}
C {devices/lab_pin.sym} 2180 -770 0 1 {name=l84 sig_type=std_logic lab=pbias}
T {pair: lvt, its offset is divided by the
first stage gain. Tail: two stacked units
give 0.47 uA. Diodes: lvt, set the gain
and hold pre_p and pre_n a threshold
below avdd. Sources: five stacked units
give 0.19 uA, 78% of the branch} 1060 -540 0 0 0.2 0.2 {layer=13}
