v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: typed out by tools/spice2sch.py from cells/ota.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vcmfb}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=pbias}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=avss}
T {input pair} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_XM1_0 sig_type=std_logic lab=x0n}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_XM1_1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_XM1_2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_XM1_3 sig_type=std_logic lab=avss}
T {weak inversion for gm/Id near 23} 160 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_XM2_0 sig_type=std_logic lab=x0p}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_XM2_1 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_XM2_2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_XM2_3 sig_type=std_logic lab=avss}
T {matches XM1} 580 40 0 0 0.2 0.2 {layer=13}
T {tail} 0 140 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=M3a L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_XM3a_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 260 0 0 {name=l_XM3a_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_XM3a_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_XM3a_3 sig_type=std_logic lab=avss}
T {cmfb tail copy} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M3b L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XM3b_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XM3b_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XM3b_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XM3b_3 sig_type=std_logic lab=avss}
T {cmfb tail copy} 580 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=M3c L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l_XM3c_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_XM3c_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 290 0 1 {name=l_XM3c_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 260 0 1 {name=l_XM3c_3 sig_type=std_logic lab=avss}
T {cmfb tail copy} 1000 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=M3 L=2 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l_XM3_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l_XM3_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l_XM3_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l_XM3_3 sig_type=std_logic lab=avss}
T {unit-type share, the mix with XM3a-c holds the output common mode over corners} 1420 300 0 0 0.2 0.2 {layer=13}
T {cascodes} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=M4 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_XM4_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XM4_1 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_XM4_2 sig_type=std_logic lab=x0n}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_XM4_3 sig_type=std_logic lab=avss}
T {lifts stage 1 output resistance above the loads} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M5 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_XM5_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 500 520 0 0 {name=l_XM5_1 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 540 550 0 1 {name=l_XM5_2 sig_type=std_logic lab=x0p}
C {devices/lab_pin.sym} 540 520 0 1 {name=l_XM5_3 sig_type=std_logic lab=avss}
T {matches XM4} 580 560 0 0 0.2 0.2 {layer=13}
T {cascode bias} 0 660 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=M6 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 810 0 1 {name=l_XM6_0 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 80 780 0 0 {name=l_XM6_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 750 0 1 {name=l_XM6_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 780 0 1 {name=l_XM6_3 sig_type=std_logic lab=avdd}
T {long and narrow, about 0.15 uA of the stage 1 budget} 160 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l_XM7_0 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 500 780 0 0 {name=l_XM7_1 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 540 810 0 1 {name=l_XM7_2 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 540 780 0 1 {name=l_XM7_3 sig_type=std_logic lab=avss}
T {two Vgs stack, tracks the input pair and cascode} 580 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 780 0 0 {name=M8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 750 0 1 {name=l_XM8_0 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_XM8_1 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 960 810 0 1 {name=l_XM8_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 780 0 1 {name=l_XM8_3 sig_type=std_logic lab=avss}
T {matches XM7} 1000 820 0 0 0.2 0.2 {layer=13}
T {stage 1 loads} 0 920 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=M9 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_XM9_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l_XM9_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l_XM9_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l_XM9_3 sig_type=std_logic lab=avdd}
T {fixed share from pbias, long Early voltage} 160 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M10 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_XM10_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l_XM10_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l_XM10_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l_XM10_3 sig_type=std_logic lab=avdd}
T {matches XM9} 580 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1040 0 0 {name=M11 L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l_XM11_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l_XM11_1 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l_XM11_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l_XM11_3 sig_type=std_logic lab=avdd}
T {common-mode share, same density as the cmfb diode} 1000 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=M12 L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l_XM12_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l_XM12_1 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l_XM12_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l_XM12_3 sig_type=std_logic lab=avdd}
T {matches XM11} 1420 1080 0 0 0.2 0.2 {layer=13}
T {output stage} 0 1180 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1300 0 0 {name=M13 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l_XM13_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_XM13_1 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l_XM13_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l_XM13_3 sig_type=std_logic lab=avdd}
T {lvt keeps x1n high enough for the cascode} 160 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=M14 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l_XM14_0 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l_XM14_1 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l_XM14_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l_XM14_3 sig_type=std_logic lab=avdd}
T {matches XM13} 580 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 1300 0 0 {name=M15 L=2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.05179 nrs=0.05179 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l_XM15_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l_XM15_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l_XM15_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l_XM15_3 sig_type=std_logic lab=avss}
T {2.8 units, under 4 uA at every corner} 1000 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=M16 L=2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.05179 nrs=0.05179 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l_XM16_0 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l_XM16_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l_XM16_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l_XM16_3 sig_type=std_logic lab=avss}
T {matches XM15} 1420 1340 0 0 0.2 0.2 {layer=13}
T {compensation} 0 1440 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1560 0 0 {name=R1 L=8 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1590 0 0 {name=l_XR1_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l_XR1_1 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l_XR1_2 sig_type=std_logic lab=avss}
T {near 1/gm of XM13, moves the zero into the left half plane} 160 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1560 0 0 {name=R2 L=8 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1590 0 0 {name=l_XR2_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l_XR2_1 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l_XR2_2 sig_type=std_logic lab=avss}
T {matches XR1} 580 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1560 0 0 {name=C1 model=cap_mim_m3_1 W=21.1 L=21.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1530 0 0 {name=l_XC1_0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 940 1590 0 0 {name=l_XC1_1 sig_type=std_logic lab=outp}
T {0.9 pF sets GBW with gm of XM1} 1000 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1560 0 0 {name=C2 model=cap_mim_m3_1 W=21.1 L=21.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1530 0 0 {name=l_XC2_0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1360 1590 0 0 {name=l_XC2_1 sig_type=std_logic lab=outn}
T {matches XC1} 1420 1600 0 0 0.2 0.2 {layer=13}
