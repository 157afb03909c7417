v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refsw: typed out by tools/spice2sch.py from cells/refsw.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=x1p}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=x1n}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=x2p}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=x2n}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=y2p}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=y2n}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=sump}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=sumn}
C {devices/iopin.sym} -200 140 0 0 {name=p12 lab=sl}
C {devices/iopin.sym} -200 180 0 0 {name=p13 lab=slb}
C {devices/iopin.sym} -200 220 0 0 {name=p14 lab=p1}
C {devices/iopin.sym} -200 260 0 0 {name=p15 lab=p1b}
C {devices/iopin.sym} -200 300 0 0 {name=p16 lab=p2}
C {devices/iopin.sym} -200 340 0 0 {name=p17 lab=p2b}
C {devices/iopin.sym} -200 380 0 0 {name=p18 lab=p2a}
C {devices/iopin.sym} -200 420 0 0 {name=p19 lab=p2ab}
C {devices/iopin.sym} -200 460 0 0 {name=p20 lab=p2s}
C {devices/iopin.sym} -200 500 0 0 {name=p21 lab=p2sb}
C {devices/iopin.sym} -200 540 0 0 {name=p22 lab=avdd}
C {devices/iopin.sym} -200 580 0 0 {name=p23 lab=avss}
T {C1 reference charge} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MNrefp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_XMNrefp_0 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_XMNrefp_1 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_XMNrefp_2 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_XMNrefp_3 sig_type=std_logic lab=avss}
T {same size as the X2 reset switch, so X1 and X2 match} 160 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPrefp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_XMPrefp_0 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_XMPrefp_1 sig_type=std_logic lab=slb}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_XMPrefp_2 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_XMPrefp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 0 0 0 {name=MNrefn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_XMNrefn_0 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_XMNrefn_1 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_XMNrefn_2 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_XMNrefn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MPrefn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l_XMPrefn_0 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l_XMPrefn_1 sig_type=std_logic lab=slb}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l_XMPrefn_2 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l_XMPrefn_3 sig_type=std_logic lab=avdd}
T {C1 to C2 share} 0 140 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=MNsharep L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_XMNsharep_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 80 260 0 0 {name=l_XMNsharep_1 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_XMNsharep_2 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_XMNsharep_3 sig_type=std_logic lab=avss}
T {split evenly between X1 and X2} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPsharep L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XMPsharep_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XMPsharep_1 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XMPsharep_2 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XMPsharep_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 260 0 0 {name=MNsharen L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l_XMNsharen_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_XMNsharen_1 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 960 290 0 1 {name=l_XMNsharen_2 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 960 260 0 1 {name=l_XMNsharen_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MPsharen L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l_XMPsharen_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l_XMPsharen_1 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l_XMPsharen_2 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l_XMPsharen_3 sig_type=std_logic lab=avdd}
T {C2 reset} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=MNrstxp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_XMNrstxp_0 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XMNrstxp_1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_XMNrstxp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_XMNrstxp_3 sig_type=std_logic lab=avss}
T {mirror of the reference switch on X1} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MPrstxp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 550 0 1 {name=l_XMPrstxp_0 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 500 520 0 0 {name=l_XMPrstxp_1 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_XMPrstxp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 520 0 1 {name=l_XMPrstxp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 520 0 0 {name=MNrstxn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l_XMNrstxn_0 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_XMNrstxn_1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 960 550 0 1 {name=l_XMNrstxn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 520 0 1 {name=l_XMNrstxn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=MPrstxn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l_XMPrstxn_0 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l_XMPrstxn_1 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l_XMPrstxn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l_XMPrstxn_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 520 0 0 {name=MNrstyp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l_XMNrstyp_0 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 1760 520 0 0 {name=l_XMNrstyp_1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l_XMNrstyp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1800 520 0 1 {name=l_XMNrstyp_3 sig_type=std_logic lab=avss}
T {summing-side plate, no ratio weight} 1840 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 520 0 0 {name=MPrstyp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 550 0 1 {name=l_XMPrstyp_0 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l_XMPrstyp_1 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2220 490 0 1 {name=l_XMPrstyp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l_XMPrstyp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 780 0 0 {name=MNrstyn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 750 0 1 {name=l_XMNrstyn_0 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 80 780 0 0 {name=l_XMNrstyn_1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 120 810 0 1 {name=l_XMNrstyn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 780 0 1 {name=l_XMNrstyn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 780 0 0 {name=MPrstyn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l_XMPrstyn_0 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 500 780 0 0 {name=l_XMPrstyn_1 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 540 750 0 1 {name=l_XMPrstyn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 780 0 1 {name=l_XMPrstyn_3 sig_type=std_logic lab=avdd}
T {add polarity} 0 920 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1040 0 0 {name=MNaddp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l_XMNaddp_0 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l_XMNaddp_1 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_XMNaddp_2 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l_XMNaddp_3 sig_type=std_logic lab=avss}
T {one gate of each polarity on both summing nodes keeps injection differential-free} 160 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1040 0 0 {name=MPaddp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_XMPaddp_0 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l_XMPaddp_1 sig_type=std_logic lab=p2ab}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l_XMPaddp_2 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l_XMPaddp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1040 0 0 {name=MNaddn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l_XMNaddn_0 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l_XMNaddn_1 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l_XMNaddn_2 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l_XMNaddn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=MPaddn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l_XMPaddn_0 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l_XMPaddn_1 sig_type=std_logic lab=p2ab}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l_XMPaddn_2 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l_XMPaddn_3 sig_type=std_logic lab=avdd}
T {subtract polarity} 0 1180 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1300 0 0 {name=MNsubp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l_XMNsubp_0 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_XMNsubp_1 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l_XMNsubp_2 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l_XMNsubp_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=MPsubp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l_XMPsubp_0 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l_XMPsubp_1 sig_type=std_logic lab=p2sb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l_XMPsubp_2 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l_XMPsubp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1300 0 0 {name=MNsubn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l_XMNsubn_0 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l_XMNsubn_1 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l_XMNsubn_2 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l_XMNsubn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1300 0 0 {name=MPsubn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l_XMPsubn_0 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l_XMPsubn_1 sig_type=std_logic lab=p2sb}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l_XMPsubn_2 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l_XMPsubn_3 sig_type=std_logic lab=avdd}
T {wire estimates} 0 1440 0 0 0.4 0.4 {layer=8}
C {capa.sym} 100 1560 0 0 {name=Cest_x1p m=1 value=8f}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l_Cest_x1p_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 100 1590 0 0 {name=l_Cest_x1p_1 sig_type=std_logic lab=avss}
T {wire estimate, equal on X1 and X2} 160 1600 0 0 0.2 0.2 {layer=13}
C {capa.sym} 520 1560 0 0 {name=Cest_x1n m=1 value=8f}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l_Cest_x1n_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 520 1590 0 0 {name=l_Cest_x1n_1 sig_type=std_logic lab=avss}
C {capa.sym} 940 1560 0 0 {name=Cest_x2p m=1 value=8f}
C {devices/lab_pin.sym} 940 1530 0 0 {name=l_Cest_x2p_0 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 940 1590 0 0 {name=l_Cest_x2p_1 sig_type=std_logic lab=avss}
C {capa.sym} 1360 1560 0 0 {name=Cest_x2n m=1 value=8f}
C {devices/lab_pin.sym} 1360 1530 0 0 {name=l_Cest_x2n_0 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 1360 1590 0 0 {name=l_Cest_x2n_1 sig_type=std_logic lab=avss}
C {capa.sym} 1780 1560 0 0 {name=Cest_y2p m=1 value=8f}
C {devices/lab_pin.sym} 1780 1530 0 0 {name=l_Cest_y2p_0 sig_type=std_logic lab=y2p}
C {devices/lab_pin.sym} 1780 1590 0 0 {name=l_Cest_y2p_1 sig_type=std_logic lab=avss}
C {capa.sym} 2200 1560 0 0 {name=Cest_y2n m=1 value=8f}
C {devices/lab_pin.sym} 2200 1530 0 0 {name=l_Cest_y2n_0 sig_type=std_logic lab=y2n}
C {devices/lab_pin.sym} 2200 1590 0 0 {name=l_Cest_y2n_1 sig_type=std_logic lab=avss}
