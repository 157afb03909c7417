v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp: typed out by tools/spice2sch.py from cells/preamp.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=az}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=azb}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=conv}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=convb}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=pre_p}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=pre_n}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=nbias}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=pbias}
C {devices/iopin.sym} -200 140 0 0 {name=p12 lab=avdd}
C {devices/iopin.sym} -200 180 0 0 {name=p13 lab=avss}
T {first stage} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_XM1_0 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_XM1_1 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_XM1_2 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_XM1_3 sig_type=std_logic lab=avss}
T {lvt pair in weak inversion, keeps tail headroom at ss} 160 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_XM2_0 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_XM2_1 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_XM2_2 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_XM2_3 sig_type=std_logic lab=avss}
T {matched to XM1} 580 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M3 L=2 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_XM3_0 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_XM3_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_XM3_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_XM3_3 sig_type=std_logic lab=avss}
T {1.2 uA tail} 1000 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=M4 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l_XM4_0 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l_XM4_1 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l_XM4_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l_XM4_3 sig_type=std_logic lab=avdd}
T {small W/L lowers the az level, held gate stays below avdd at ff} 1420 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 0 0 0 {name=M5 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l_XM5_0 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l_XM5_1 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l_XM5_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l_XM5_3 sig_type=std_logic lab=avdd}
T {matched to XM4} 1840 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M6 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l_XM6_0 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l_XM6_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l_XM6_2 sig_type=std_logic lab=src1n_1}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l_XM6_3 sig_type=std_logic lab=avdd}
T {two stacked units give 0.47 uA, 78% of the branch} 2260 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_XM7_0 sig_type=std_logic lab=src1n_1}
C {devices/lab_pin.sym} 80 260 0 0 {name=l_XM7_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_XM7_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_XM7_3 sig_type=std_logic lab=avdd}
T {stacked unit, a single W=0.8 device mirrors 30% high} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XM8_0 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XM8_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XM8_2 sig_type=std_logic lab=src1p_1}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XM8_3 sig_type=std_logic lab=avdd}
T {matched to XM6} 580 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 940 260 0 0 {name=M9 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 1 {name=l_XM9_0 sig_type=std_logic lab=src1p_1}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_XM9_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 230 0 1 {name=l_XM9_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 960 260 0 1 {name=l_XM9_3 sig_type=std_logic lab=avdd}
T {matched to XM7} 1000 300 0 0 0.2 0.2 {layer=13}
T {second stage} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=M10 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_XM10_0 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XM10_1 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_XM10_2 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_XM10_3 sig_type=std_logic lab=avss}
T {lvt pair, its offset is divided by the first stage gain} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 520 0 0 {name=M11 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_XM11_0 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 500 520 0 0 {name=l_XM11_1 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 540 550 0 1 {name=l_XM11_2 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 540 520 0 1 {name=l_XM11_3 sig_type=std_logic lab=avss}
T {matched to XM10} 580 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 520 0 0 {name=M12 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l_XM12_0 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_XM12_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 550 0 1 {name=l_XM12_2 sig_type=std_logic lab=tail2_1}
C {devices/lab_pin.sym} 960 520 0 1 {name=l_XM12_3 sig_type=std_logic lab=avss}
T {two stacked units give a 0.47 uA tail} 1000 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=M13 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l_XM13_0 sig_type=std_logic lab=tail2_1}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l_XM13_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l_XM13_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l_XM13_3 sig_type=std_logic lab=avss}
T {stacked unit} 1420 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 520 0 0 {name=M14 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l_XM14_0 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1760 520 0 0 {name=l_XM14_1 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l_XM14_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1800 520 0 1 {name=l_XM14_3 sig_type=std_logic lab=avdd}
T {lvt diode sets the gain, pre_p and pre_n sit high for the latch} 1840 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 520 0 0 {name=M15 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 550 0 1 {name=l_XM15_0 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l_XM15_1 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 2220 490 0 1 {name=l_XM15_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l_XM15_3 sig_type=std_logic lab=avdd}
T {matched to XM14} 2260 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=M16 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 810 0 1 {name=l_XM16_0 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 80 780 0 0 {name=l_XM16_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 750 0 1 {name=l_XM16_2 sig_type=std_logic lab=src2n_1}
C {devices/lab_pin.sym} 120 780 0 1 {name=l_XM16_3 sig_type=std_logic lab=avdd}
T {five stacked units give 0.19 uA, 78% of the branch} 160 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 520 780 0 0 {name=M17 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l_XM17_0 sig_type=std_logic lab=src2n_1}
C {devices/lab_pin.sym} 500 780 0 0 {name=l_XM17_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 750 0 1 {name=l_XM17_2 sig_type=std_logic lab=src2n_2}
C {devices/lab_pin.sym} 540 780 0 1 {name=l_XM17_3 sig_type=std_logic lab=avdd}
T {stacked unit} 580 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 940 780 0 0 {name=M18 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 810 0 1 {name=l_XM18_0 sig_type=std_logic lab=src2n_2}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_XM18_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 750 0 1 {name=l_XM18_2 sig_type=std_logic lab=src2n_3}
C {devices/lab_pin.sym} 960 780 0 1 {name=l_XM18_3 sig_type=std_logic lab=avdd}
T {stacked unit} 1000 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1360 780 0 0 {name=M19 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l_XM19_0 sig_type=std_logic lab=src2n_3}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l_XM19_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l_XM19_2 sig_type=std_logic lab=src2n_4}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l_XM19_3 sig_type=std_logic lab=avdd}
T {stacked unit} 1420 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1780 780 0 0 {name=M20 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l_XM20_0 sig_type=std_logic lab=src2n_4}
C {devices/lab_pin.sym} 1760 780 0 0 {name=l_XM20_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l_XM20_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1800 780 0 1 {name=l_XM20_3 sig_type=std_logic lab=avdd}
T {stacked unit} 1840 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 2200 780 0 0 {name=M21 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l_XM21_0 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l_XM21_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l_XM21_2 sig_type=std_logic lab=src2p_1}
C {devices/lab_pin.sym} 2220 780 0 1 {name=l_XM21_3 sig_type=std_logic lab=avdd}
T {matched to XM16} 2260 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=M22 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_XM22_0 sig_type=std_logic lab=src2p_1}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l_XM22_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l_XM22_2 sig_type=std_logic lab=src2p_2}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l_XM22_3 sig_type=std_logic lab=avdd}
T {matched to XM17} 160 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M23 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_XM23_0 sig_type=std_logic lab=src2p_2}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l_XM23_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l_XM23_2 sig_type=std_logic lab=src2p_3}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l_XM23_3 sig_type=std_logic lab=avdd}
T {matched to XM18} 580 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 940 1040 0 0 {name=M24 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l_XM24_0 sig_type=std_logic lab=src2p_3}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l_XM24_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l_XM24_2 sig_type=std_logic lab=src2p_4}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l_XM24_3 sig_type=std_logic lab=avdd}
T {matched to XM19} 1000 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1040 0 0 {name=M25 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l_XM25_0 sig_type=std_logic lab=src2p_4}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l_XM25_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l_XM25_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l_XM25_3 sig_type=std_logic lab=avdd}
T {matched to XM20} 1420 1080 0 0 0.2 0.2 {layer=13}
T {input switches} 0 1180 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1300 0 0 {name=M26 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l_XM26_0 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_XM26_1 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l_XM26_2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l_XM26_3 sig_type=std_logic lab=avss}
T {settles the plate in a few ns through 3 kOhm} 160 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=M27 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l_XM27_0 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l_XM27_1 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l_XM27_2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l_XM27_3 sig_type=std_logic lab=avdd}
T {conducts at the top of the 0.5 to 1.3 V range} 580 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1300 0 0 {name=M28 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l_XM28_0 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l_XM28_1 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l_XM28_2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l_XM28_3 sig_type=std_logic lab=avss}
T {matched to XM26} 1000 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1300 0 0 {name=M29 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l_XM29_0 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l_XM29_1 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l_XM29_2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l_XM29_3 sig_type=std_logic lab=avdd}
T {matched to XM27} 1420 1340 0 0 0.2 0.2 {layer=13}
T {vcm switches} 0 1440 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1560 0 0 {name=M30 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l_XM30_0 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l_XM30_1 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l_XM30_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 1560 0 1 {name=l_XM30_3 sig_type=std_logic lab=avss}
T {same size as the input switches} 160 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=M31 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l_XM31_0 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l_XM31_1 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l_XM31_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l_XM31_3 sig_type=std_logic lab=avdd}
T {same size as the input switches} 580 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1560 0 0 {name=M32 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l_XM32_0 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l_XM32_1 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 960 1590 0 1 {name=l_XM32_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 1560 0 1 {name=l_XM32_3 sig_type=std_logic lab=avss}
T {matched to XM30} 1000 1600 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1560 0 0 {name=M33 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l_XM33_0 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l_XM33_1 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l_XM33_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 1560 0 1 {name=l_XM33_3 sig_type=std_logic lab=avdd}
T {matched to XM31} 1420 1600 0 0 0.2 0.2 {layer=13}
T {storage capacitors} 0 1700 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1820 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1790 0 0 {name=l_XC1_0 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 100 1850 0 0 {name=l_XC1_1 sig_type=std_logic lab=plate_p}
T {0.52 pF for kT/C, bottom plate on the driven side} 160 1860 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1820 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l_XC2_0 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 520 1850 0 0 {name=l_XC2_1 sig_type=std_logic lab=plate_n}
T {matched to XC1} 580 1860 0 0 0.2 0.2 {layer=13}
T {offset storage switches} 0 1960 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2080 0 0 {name=M34 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l_XM34_0 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l_XM34_1 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l_XM34_2 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l_XM34_3 sig_type=std_logic lab=avss}
T {minimum junction on the held gate} 160 2120 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2080 0 0 {name=M35 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l_XM35_0 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l_XM35_1 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 540 2050 0 1 {name=l_XM35_2 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l_XM35_3 sig_type=std_logic lab=avdd}
T {long channel, leaks little when the gate swings up at ff} 580 2120 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 2080 0 0 {name=M36 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 2050 0 1 {name=l_XM36_0 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l_XM36_1 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 960 2110 0 1 {name=l_XM36_2 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 960 2080 0 1 {name=l_XM36_3 sig_type=std_logic lab=avss}
T {matched to XM34} 1000 2120 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2080 0 0 {name=M37 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=l_XM37_0 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1340 2080 0 0 {name=l_XM37_1 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1380 2050 0 1 {name=l_XM37_2 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1380 2080 0 1 {name=l_XM37_3 sig_type=std_logic lab=avdd}
T {matched to XM35} 1420 2120 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 2080 0 0 {name=M38 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 2050 0 1 {name=l_XM38_0 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 1760 2080 0 0 {name=l_XM38_1 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=l_XM38_2 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1800 2080 0 1 {name=l_XM38_3 sig_type=std_logic lab=avss}
T {outer half of the T switch} 1840 2120 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2080 0 0 {name=M39 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 2110 0 1 {name=l_XM39_0 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 2180 2080 0 0 {name=l_XM39_1 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 2220 2050 0 1 {name=l_XM39_2 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 2220 2080 0 1 {name=l_XM39_3 sig_type=std_logic lab=avdd}
T {its leakage from a saturated mid_n ends in hold_p} 2260 2120 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2340 0 0 {name=M40 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l_XM40_0 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 80 2340 0 0 {name=l_XM40_1 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l_XM40_2 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l_XM40_3 sig_type=std_logic lab=avss}
T {matched to XM38} 160 2380 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2340 0 0 {name=M41 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l_XM41_0 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 500 2340 0 0 {name=l_XM41_1 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l_XM41_2 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 540 2340 0 1 {name=l_XM41_3 sig_type=std_logic lab=avdd}
T {matched to XM39} 580 2380 0 0 0.2 0.2 {layer=13}
T {T switch ties} 0 2480 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2600 0 0 {name=M42 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2570 0 1 {name=l_XM42_0 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l_XM42_1 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l_XM42_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l_XM42_3 sig_type=std_logic lab=avss}
T {holds hold_p at vcm while the gate floats} 160 2640 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2600 0 0 {name=M43 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l_XM43_0 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l_XM43_1 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} 540 2570 0 1 {name=l_XM43_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l_XM43_3 sig_type=std_logic lab=avdd}
T {minimum lvt device} 580 2640 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 2600 0 0 {name=M44 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 2570 0 1 {name=l_XM44_0 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l_XM44_1 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 960 2630 0 1 {name=l_XM44_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 2600 0 1 {name=l_XM44_3 sig_type=std_logic lab=avss}
T {matched to XM42} 1000 2640 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2600 0 0 {name=M45 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 2630 0 1 {name=l_XM45_0 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1340 2600 0 0 {name=l_XM45_1 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} 1380 2570 0 1 {name=l_XM45_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 2600 0 1 {name=l_XM45_3 sig_type=std_logic lab=avdd}
T {matched to XM43} 1420 2640 0 0 0.2 0.2 {layer=13}
