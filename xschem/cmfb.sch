v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: typed out by tools/spice2sch.py from cells/cmfb.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=vcmfb}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=avss}
T {pair on outp} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_XM1_0 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_XM1_1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_XM1_2 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_XM1_3 sig_type=std_logic lab=avss}
T {lvt, low Vgs keeps the tail out of triode at 0.5 V} 160 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_XM2_0 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_XM2_1 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_XM2_2 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_XM2_3 sig_type=std_logic lab=avss}
T {matches XM1} 580 40 0 0 0.2 0.2 {layer=13}
T {pair on outn} 0 140 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=M3 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_XM3_0 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 80 260 0 0 {name=l_XM3_1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_XM3_2 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_XM3_3 sig_type=std_logic lab=avss}
T {matches XM1} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 260 0 0 {name=M4 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XM4_0 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XM4_1 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XM4_2 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XM4_3 sig_type=std_logic lab=avss}
T {matches XM1} 580 300 0 0 0.2 0.2 {layer=13}
T {degeneration} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 520 0 0 {name=R1 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 550 0 0 {name=l_XR1_0 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 100 490 0 0 {name=l_XR1_1 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XR1_2 sig_type=std_logic lab=avss}
T {6 segments, 2.0 MOhm keeps the pair linear past 0.4 V} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 520 0 0 {name=R2 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 550 0 0 {name=l_XR2_0 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 520 490 0 0 {name=l_XR2_1 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 500 520 0 0 {name=l_XR2_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 580 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 520 0 0 {name=R3 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 550 0 0 {name=l_XR3_0 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 940 490 0 0 {name=l_XR3_1 sig_type=std_logic lab=da3}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_XR3_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 1000 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 520 0 0 {name=R4 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l_XR4_0 sig_type=std_logic lab=da3}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l_XR4_1 sig_type=std_logic lab=da4}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l_XR4_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 1420 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1780 520 0 0 {name=R5 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l_XR5_0 sig_type=std_logic lab=da4}
C {devices/lab_pin.sym} 1780 490 0 0 {name=l_XR5_1 sig_type=std_logic lab=da5}
C {devices/lab_pin.sym} 1760 520 0 0 {name=l_XR5_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 1840 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 520 0 0 {name=R6 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 550 0 0 {name=l_XR6_0 sig_type=std_logic lab=da5}
C {devices/lab_pin.sym} 2200 490 0 0 {name=l_XR6_1 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l_XR6_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 2260 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 780 0 0 {name=R7 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 810 0 0 {name=l_XR7_0 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 100 750 0 0 {name=l_XR7_1 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 80 780 0 0 {name=l_XR7_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 160 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 780 0 0 {name=R8 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 0 {name=l_XR8_0 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 520 750 0 0 {name=l_XR8_1 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 500 780 0 0 {name=l_XR8_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 580 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 780 0 0 {name=R9 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 810 0 0 {name=l_XR9_0 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 940 750 0 0 {name=l_XR9_1 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_XR9_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 1000 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 780 0 0 {name=R10 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 810 0 0 {name=l_XR10_0 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 1360 750 0 0 {name=l_XR10_1 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l_XR10_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 1420 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1780 780 0 0 {name=R11 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 810 0 0 {name=l_XR11_0 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l_XR11_1 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 1760 780 0 0 {name=l_XR11_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 1840 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 780 0 0 {name=R12 L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 810 0 0 {name=l_XR12_0 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 2200 750 0 0 {name=l_XR12_1 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l_XR12_2 sig_type=std_logic lab=avss}
T {segment of the same chain} 2260 820 0 0 0.2 0.2 {layer=13}
T {tails} 0 920 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 1040 0 0 {name=M5 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l_XM5_0 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l_XM5_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_XM5_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l_XM5_3 sig_type=std_logic lab=avss}
T {about 0.2 uA, keeps the cell under 1 uA} 160 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M6 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l_XM6_0 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l_XM6_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_XM6_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l_XM6_3 sig_type=std_logic lab=avss}
T {matches XM5} 580 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 940 1040 0 0 {name=M7 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l_XM7_0 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l_XM7_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l_XM7_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l_XM7_3 sig_type=std_logic lab=avss}
T {matches XM5} 1000 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=M8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l_XM8_0 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l_XM8_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l_XM8_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l_XM8_3 sig_type=std_logic lab=avss}
T {matches XM5} 1420 1080 0 0 0.2 0.2 {layer=13}
T {loads} 0 1180 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1300 0 0 {name=M9 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l_XM9_0 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_XM9_1 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l_XM9_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l_XM9_3 sig_type=std_logic lab=avdd}
T {lvt diode leaves headroom for XM1, small gate load keeps the CM pole high} 160 1340 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=M10 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l_XM10_0 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l_XM10_1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l_XM10_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l_XM10_3 sig_type=std_logic lab=avdd}
T {matches XM9} 580 1340 0 0 0.2 0.2 {layer=13}
