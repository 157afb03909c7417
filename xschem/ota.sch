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
T {seven units of the cmfb tail, so the cmfb share balances stage 1 at zero error} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M3b L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XM3b_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XM3b_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XM3b_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XM3b_3 sig_type=std_logic lab=avss}
T {matches XM3a} 580 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=M3c L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l_XM3c_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_XM3c_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 290 0 1 {name=l_XM3c_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 260 0 1 {name=l_XM3c_3 sig_type=std_logic lab=avss}
T {matches XM3a} 1000 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=M3d L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l_XM3d_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l_XM3d_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l_XM3d_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l_XM3d_3 sig_type=std_logic lab=avss}
T {matches XM3a} 1420 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1780 260 0 0 {name=M3e L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l_XM3e_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1760 260 0 0 {name=l_XM3e_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l_XM3e_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1800 260 0 1 {name=l_XM3e_3 sig_type=std_logic lab=avss}
T {matches XM3a} 1840 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=M3f L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l_XM3f_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l_XM3f_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l_XM3f_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2220 260 0 1 {name=l_XM3f_3 sig_type=std_logic lab=avss}
T {matches XM3a} 2260 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=M3g L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_XM3g_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XM3g_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_XM3g_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_XM3g_3 sig_type=std_logic lab=avss}
T {matches XM3a} 160 560 0 0 0.2 0.2 {layer=13}
T {cascodes} 0 660 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=M4 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 750 0 1 {name=l_XM4_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 80 780 0 0 {name=l_XM4_1 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 120 810 0 1 {name=l_XM4_2 sig_type=std_logic lab=x0n}
C {devices/lab_pin.sym} 120 780 0 1 {name=l_XM4_3 sig_type=std_logic lab=avss}
T {lifts stage 1 output resistance above the loads} 160 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=M5 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l_XM5_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 500 780 0 0 {name=l_XM5_1 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 540 810 0 1 {name=l_XM5_2 sig_type=std_logic lab=x0p}
C {devices/lab_pin.sym} 540 780 0 1 {name=l_XM5_3 sig_type=std_logic lab=avss}
T {matches XM4} 580 820 0 0 0.2 0.2 {layer=13}
T {cascode bias} 0 920 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=M6 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_XM6_0 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l_XM6_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l_XM6_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l_XM6_3 sig_type=std_logic lab=avdd}
T {long and narrow, about 0.15 uA of the stage 1 budget} 160 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l_XM7_0 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l_XM7_1 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_XM7_2 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l_XM7_3 sig_type=std_logic lab=avss}
T {two Vgs stack, tracks the input pair and cascode} 580 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 1040 0 0 {name=M8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l_XM8_0 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l_XM8_1 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l_XM8_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l_XM8_3 sig_type=std_logic lab=avss}
T {matches XM7} 1000 1080 0 0 0.2 0.2 {layer=13}
T {stage 1 loads} 0 1180 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1300 0 0 {name=M11 L=2 W=33.6 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78 nrd=0.008631 nrs=0.008631 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l_XM11_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_XM11_1 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l_XM11_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l_XM11_3 sig_type=std_logic lab=avdd}
T {whole stage 1 load, 7/4 of the cmfb diode less 4% for its higher drain voltage} 160 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=M12 L=2 W=33.6 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78 nrd=0.008631 nrs=0.008631 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l_XM12_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l_XM12_1 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l_XM12_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l_XM12_3 sig_type=std_logic lab=avdd}
T {matches XM11} 580 1340 0 0 0.2 0.2 {layer=13}
T {output stage} 0 1440 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1560 0 0 {name=M13 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l_XM13_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l_XM13_1 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l_XM13_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 1560 0 1 {name=l_XM13_3 sig_type=std_logic lab=avdd}
T {lvt keeps x1n high enough for the cascode} 160 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=M14 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l_XM14_0 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l_XM14_1 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l_XM14_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l_XM14_3 sig_type=std_logic lab=avdd}
T {matches XM13} 580 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 1560 0 0 {name=M15 L=2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.05179 nrs=0.05179 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l_XM15_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l_XM15_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 1590 0 1 {name=l_XM15_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 1560 0 1 {name=l_XM15_3 sig_type=std_logic lab=avss}
T {2.8 units, under 4 uA at every corner} 1000 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1560 0 0 {name=M16 L=2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.05179 nrs=0.05179 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l_XM16_0 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l_XM16_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l_XM16_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 1560 0 1 {name=l_XM16_3 sig_type=std_logic lab=avss}
T {matches XM15} 1420 1600 0 0 0.2 0.2 {layer=13}
T {compensation} 0 1700 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1820 0 0 {name=R1 L=35 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1850 0 0 {name=l_XR1_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 100 1790 0 0 {name=l_XR1_1 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 80 1820 0 0 {name=l_XR1_2 sig_type=std_logic lab=avss}
T {near 1/gm of XM13, moves the zero into the left half plane} 160 1860 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1820 0 0 {name=R2 L=35 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1850 0 0 {name=l_XR2_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l_XR2_1 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 500 1820 0 0 {name=l_XR2_2 sig_type=std_logic lab=avss}
T {matches XR1} 580 1860 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1820 0 0 {name=C1 model=cap_mim_m3_1 W=21.1 L=21.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1790 0 0 {name=l_XC1_0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 940 1850 0 0 {name=l_XC1_1 sig_type=std_logic lab=outp}
T {0.9 pF sets GBW with gm of XM1} 1000 1860 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1820 0 0 {name=C2 model=cap_mim_m3_1 W=21.1 L=21.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1790 0 0 {name=l_XC2_0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1360 1850 0 0 {name=l_XC2_1 sig_type=std_logic lab=outn}
T {matches XC1} 1420 1860 0 0 0.2 0.2 {layer=13}
