v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: typed out by tools/spice2sch.py from cells/bias.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=nbias}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=avdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=avss}
T {ibias diode} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN0 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_XMN0_0 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_XMN0_1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_XMN0_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_XMN0_3 sig_type=std_logic lab=avss}
T {reference unit, 1 uA in moderate inversion} 160 40 0 0 0.2 0.2 {layer=13}
T {pMOS reference} 0 140 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MN1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_XMN1_0 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 260 0 0 {name=l_XMN1_1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_XMN1_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_XMN1_3 sig_type=std_logic lab=avss}
T {1:1 copy of ibias} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MP1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_XMP1_0 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_XMP1_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_XMP1_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_XMP1_3 sig_type=std_logic lab=avdd}
T {pbias unit diode, 1 uA} 580 300 0 0 0.2 0.2 {layer=13}
T {nMOS reference} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MP2 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_XMP2_0 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_XMP2_1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_XMP2_2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_XMP2_3 sig_type=std_logic lab=avdd}
T {1:1 copy of the pbias unit} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MN2 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_XMN2_0 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 520 0 0 {name=l_XMN2_1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 550 0 1 {name=l_XMN2_2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 540 520 0 1 {name=l_XMN2_3 sig_type=std_logic lab=avss}
T {nbias unit diode, keeps the pin apart from the tails} 580 560 0 0 0.2 0.2 {layer=13}
