v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: typed out by tools/spice2sch.py from cells/latch.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=pre_p}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=pre_n}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=strobe}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=comp}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=avss}
T {input pair} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_XM1_0 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_XM1_1 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_XM1_2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_XM1_3 sig_type=std_logic lab=avss}
T {4 um^2 keeps the latch offset low} 160 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_XM2_0 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_XM2_1 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_XM2_2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_XM2_3 sig_type=std_logic lab=avss}
T {matched to XM1} 580 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_XM3_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_XM3_1 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_XM3_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_XM3_3 sig_type=std_logic lab=avss}
T {strobe switch, strong enough to decide fast} 1000 40 0 0 0.2 0.2 {layer=13}
T {regenerative pair} 0 140 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=M4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_XM4_0 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 80 260 0 0 {name=l_XM4_1 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_XM4_2 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_XM4_3 sig_type=std_logic lab=avss}
T {short channel for regeneration speed} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XM5_0 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XM5_1 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XM5_2 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XM5_3 sig_type=std_logic lab=avss}
T {matched to XM4} 580 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 940 260 0 0 {name=M6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 1 {name=l_XM6_0 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_XM6_1 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 960 230 0 1 {name=l_XM6_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 960 260 0 1 {name=l_XM6_3 sig_type=std_logic lab=avdd}
T {short channel for regeneration speed} 1000 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=M7 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l_XM7_0 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l_XM7_1 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l_XM7_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l_XM7_3 sig_type=std_logic lab=avdd}
T {matched to XM6} 1420 300 0 0 0.2 0.2 {layer=13}
T {reset devices} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=M8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_XM8_0 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XM8_1 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_XM8_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_XM8_3 sig_type=std_logic lab=avdd}
T {precharge within the low strobe} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=M9 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 550 0 1 {name=l_XM9_0 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 500 520 0 0 {name=l_XM9_1 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_XM9_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 520 0 1 {name=l_XM9_3 sig_type=std_logic lab=avdd}
T {matched to XM8} 580 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 940 520 0 0 {name=M10 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 550 0 1 {name=l_XM10_0 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_XM10_1 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 960 490 0 1 {name=l_XM10_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 960 520 0 1 {name=l_XM10_3 sig_type=std_logic lab=avdd}
T {clears the pair drains, no memory between decisions} 1000 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1360 520 0 0 {name=M11 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l_XM11_0 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l_XM11_1 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l_XM11_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l_XM11_3 sig_type=std_logic lab=avdd}
T {matched to XM10} 1420 560 0 0 0.2 0.2 {layer=13}
T {set and reset buffers} 0 660 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=M12 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 810 0 1 {name=l_XM12_0 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 80 780 0 0 {name=l_XM12_1 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 750 0 1 {name=l_XM12_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 780 0 1 {name=l_XM12_3 sig_type=std_logic lab=avdd}
T {both latch nodes see the same load in every state} 160 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=M13 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l_XM13_0 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 500 780 0 0 {name=l_XM13_1 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 540 810 0 1 {name=l_XM13_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 540 780 0 1 {name=l_XM13_3 sig_type=std_logic lab=avss}
T {minimum inverter} 580 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 940 780 0 0 {name=M14 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 810 0 1 {name=l_XM14_0 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_XM14_1 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 960 750 0 1 {name=l_XM14_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 960 780 0 1 {name=l_XM14_3 sig_type=std_logic lab=avdd}
T {matched to XM12} 1000 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=M15 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l_XM15_0 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l_XM15_1 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l_XM15_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l_XM15_3 sig_type=std_logic lab=avss}
T {matched to XM13} 1420 820 0 0 0.2 0.2 {layer=13}
T {output SR latch} 0 920 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=M16 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_XM16_0 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l_XM16_1 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l_XM16_2 sig_type=std_logic lab=nor_p}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l_XM16_3 sig_type=std_logic lab=avdd}
T {series pull-up of the NOR} 160 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M17 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_XM17_0 sig_type=std_logic lab=nor_p}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l_XM17_1 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l_XM17_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l_XM17_3 sig_type=std_logic lab=avdd}
T {series pull-up of the NOR} 580 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 1040 0 0 {name=M18 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l_XM18_0 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l_XM18_1 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l_XM18_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l_XM18_3 sig_type=std_logic lab=avss}
T {reset pull-down} 1000 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=M19 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l_XM19_0 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l_XM19_1 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l_XM19_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l_XM19_3 sig_type=std_logic lab=avss}
T {hold pull-down} 1420 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1040 0 0 {name=M20 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l_XM20_0 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 1760 1040 0 0 {name=l_XM20_1 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l_XM20_2 sig_type=std_logic lab=nor_n}
C {devices/lab_pin.sym} 1800 1040 0 1 {name=l_XM20_3 sig_type=std_logic lab=avdd}
T {mirror of XM16} 1840 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1040 0 0 {name=M21 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l_XM21_0 sig_type=std_logic lab=nor_n}
C {devices/lab_pin.sym} 2180 1040 0 0 {name=l_XM21_1 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2220 1010 0 1 {name=l_XM21_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2220 1040 0 1 {name=l_XM21_3 sig_type=std_logic lab=avdd}
T {mirror of XM17} 2260 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=M22 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l_XM22_0 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_XM22_1 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l_XM22_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l_XM22_3 sig_type=std_logic lab=avss}
T {set pull-down} 160 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=M23 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l_XM23_0 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l_XM23_1 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l_XM23_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l_XM23_3 sig_type=std_logic lab=avss}
T {hold pull-down} 580 1340 0 0 0.2 0.2 {layer=13}
