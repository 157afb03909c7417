v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {intsw: typed out by tools/spice2sch.py from cells/intsw.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=ginp}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=ginn}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=sumn}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=zp}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=zn}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=pre}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=preb}
C {devices/iopin.sym} -200 140 0 0 {name=p12 lab=se}
C {devices/iopin.sym} -200 180 0 0 {name=p13 lab=seb}
C {devices/iopin.sym} -200 220 0 0 {name=p14 lab=ug}
C {devices/iopin.sym} -200 260 0 0 {name=p15 lab=ugb}
C {devices/iopin.sym} -200 300 0 0 {name=p16 lab=conv}
C {devices/iopin.sym} -200 340 0 0 {name=p17 lab=convb}
C {devices/iopin.sym} -200 380 0 0 {name=p18 lab=avdd}
C {devices/iopin.sym} -200 420 0 0 {name=p19 lab=avss}
T {summing nodes to vcm} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MNsump L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_XMNsump_0 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_XMNsump_1 sig_type=std_logic lab=se}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_XMNsump_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_XMNsump_3 sig_type=std_logic lab=avss}
T {opens first, so the sample is taken on the summing side} 160 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPsump L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_XMPsump_0 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_XMPsump_1 sig_type=std_logic lab=seb}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_XMPsump_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_XMPsump_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 0 0 0 {name=MNsumn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_XMNsumn_0 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_XMNsumn_1 sig_type=std_logic lab=se}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_XMNsumn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_XMNsumn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MPsumn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l_XMPsumn_0 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l_XMPsumn_1 sig_type=std_logic lab=seb}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l_XMPsumn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l_XMPsumn_3 sig_type=std_logic lab=avdd}
T {Cint reset} 0 140 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=MNrstzp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_XMNrstzp_0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 80 260 0 0 {name=l_XMNrstzp_1 sig_type=std_logic lab=se}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_XMNrstzp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_XMNrstzp_3 sig_type=std_logic lab=avss}
T {both Cint plates at vcm, so an OTA offset is not stored} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPrstzp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XMPrstzp_0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XMPrstzp_1 sig_type=std_logic lab=seb}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XMPrstzp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XMPrstzp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 260 0 0 {name=MNrstzn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l_XMNrstzn_0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_XMNrstzn_1 sig_type=std_logic lab=se}
C {devices/lab_pin.sym} 960 290 0 1 {name=l_XMNrstzn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 260 0 1 {name=l_XMNrstzn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MPrstzn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l_XMPrstzn_0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l_XMPrstzn_1 sig_type=std_logic lab=seb}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l_XMPrstzn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l_XMPrstzn_3 sig_type=std_logic lab=avdd}
T {Cint feedback} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=MNfbp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_XMNfbp_0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XMNfbp_1 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_XMNfbp_2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_XMNfbp_3 sig_type=std_logic lab=avss}
T {in series with 1 pF, a few kOhm is far inside the OTA bandwidth} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MPfbp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 550 0 1 {name=l_XMPfbp_0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 500 520 0 0 {name=l_XMPfbp_1 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_XMPfbp_2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 520 0 1 {name=l_XMPfbp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 520 0 0 {name=MNfbn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l_XMNfbn_0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_XMNfbn_1 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 960 550 0 1 {name=l_XMNfbn_2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 960 520 0 1 {name=l_XMNfbn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=MPfbn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l_XMPfbn_0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l_XMPfbn_1 sig_type=std_logic lab=convb}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l_XMPfbn_2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l_XMPfbn_3 sig_type=std_logic lab=avdd}
T {unity gain for offset storage} 0 660 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 780 0 0 {name=MNugp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 750 0 1 {name=l_XMNugp_0 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 80 780 0 0 {name=l_XMNugp_1 sig_type=std_logic lab=ug}
C {devices/lab_pin.sym} 120 810 0 1 {name=l_XMNugp_2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 780 0 1 {name=l_XMNugp_3 sig_type=std_logic lab=avss}
T {equal gates on both inputs keep injection common mode} 160 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 780 0 0 {name=MPugp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l_XMPugp_0 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 500 780 0 0 {name=l_XMPugp_1 sig_type=std_logic lab=ugb}
C {devices/lab_pin.sym} 540 750 0 1 {name=l_XMPugp_2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 780 0 1 {name=l_XMPugp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 780 0 0 {name=MNugn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 750 0 1 {name=l_XMNugn_0 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_XMNugn_1 sig_type=std_logic lab=ug}
C {devices/lab_pin.sym} 960 810 0 1 {name=l_XMNugn_2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 960 780 0 1 {name=l_XMNugn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 780 0 0 {name=MPugn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l_XMPugn_0 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l_XMPugn_1 sig_type=std_logic lab=ugb}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l_XMPugn_2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l_XMPugn_3 sig_type=std_logic lab=avdd}
T {preset} 0 920 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1040 0 0 {name=MNprgp L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l_XMNprgp_0 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l_XMNprgp_1 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_XMNprgp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l_XMNprgp_3 sig_type=std_logic lab=avss}
T {holds the OTA inputs at vcm, so the input pair conducts before unity gain closes} 160 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1040 0 0 {name=MPprgp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_XMPprgp_0 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l_XMPprgp_1 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l_XMPprgp_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l_XMPprgp_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1040 0 0 {name=MNprgn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l_XMNprgn_0 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l_XMNprgn_1 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l_XMNprgn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l_XMNprgn_3 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=MPprgn L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l_XMPprgn_0 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l_XMPprgn_1 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l_XMPprgn_2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l_XMPprgn_3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 1040 0 0 {name=MNprop L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l_XMNprop_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1760 1040 0 0 {name=l_XMNprop_1 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l_XMNprop_2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 1040 0 1 {name=l_XMNprop_3 sig_type=std_logic lab=avss}
T {shorts the outputs and leaves their common mode to the cmfb loop, whose stage 1 a tie to vcm would leave at a rail} 1840 1080 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1040 0 0 {name=MPprop L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l_XMPprop_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2180 1040 0 0 {name=l_XMPprop_1 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2220 1010 0 1 {name=l_XMPprop_2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 1040 0 1 {name=l_XMPprop_3 sig_type=std_logic lab=avdd}
T {wire estimates} 0 1180 0 0 0.4 0.4 {layer=8}
C {capa.sym} 100 1300 0 0 {name=Cest_ginp m=1 value=5f}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l_Cest_ginp_0 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l_Cest_ginp_1 sig_type=std_logic lab=avss}
T {wire estimate} 160 1340 0 0 0.2 0.2 {layer=13}
C {capa.sym} 520 1300 0 0 {name=Cest_ginn m=1 value=5f}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l_Cest_ginn_0 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l_Cest_ginn_1 sig_type=std_logic lab=avss}
C {capa.sym} 940 1300 0 0 {name=Cest_zp m=1 value=5f}
C {devices/lab_pin.sym} 940 1270 0 0 {name=l_Cest_zp_0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 940 1330 0 0 {name=l_Cest_zp_1 sig_type=std_logic lab=avss}
C {capa.sym} 1360 1300 0 0 {name=Cest_zn m=1 value=5f}
C {devices/lab_pin.sym} 1360 1270 0 0 {name=l_Cest_zn_0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1360 1330 0 0 {name=l_Cest_zn_1 sig_type=std_logic lab=avss}
C {capa.sym} 1780 1300 0 0 {name=Cest_outp m=1 value=15f}
C {devices/lab_pin.sym} 1780 1270 0 0 {name=l_Cest_outp_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 1330 0 0 {name=l_Cest_outp_1 sig_type=std_logic lab=avss}
C {capa.sym} 2200 1300 0 0 {name=Cest_outn m=1 value=15f}
C {devices/lab_pin.sym} 2200 1270 0 0 {name=l_Cest_outn_0 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2200 1330 0 0 {name=l_Cest_outn_1 sig_type=std_logic lab=avss}
