v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   ibias diode and pbias mirror
------------------------------------------------------------} -160 -420 0 0 0.3 0.3 {layer=8}
L 3 -240 -460 560 -460 {}
L 3 560 -460 560 320 {}
L 3 560 320 -240 320 {}
L 3 -240 320 -240 -460 {}
N -160 -260 460 -260 {lab=avdd}
N -160 260 460 260 {lab=avss}
N -160 80 0 80 {lab=ibias}
N 0 80 0 110 {lab=ibias}
N 0 80 60 80 {lab=ibias}
N 60 80 60 140 {lab=ibias}
N 40 140 220 140 {lab=ibias}
N 0 170 0 260 {lab=avss}
N 0 140 -10 140 {lab=avss}
N -10 140 -10 260 {lab=avss}
N 260 170 260 260 {lab=avss}
N 260 140 270 140 {lab=avss}
N 270 140 270 260 {lab=avss}
N 260 -260 260 -170 {lab=avdd}
N 260 -140 250 -140 {lab=avdd}
N 250 -140 250 -260 {lab=avdd}
N 260 -110 260 110 {lab=pbias}
N 260 -80 320 -80 {lab=pbias}
N 320 -80 320 -140 {lab=pbias}
N 300 -140 420 -140 {lab=pbias}
N 420 -140 420 -40 {lab=pbias}
C {devices/ipin.sym} -160 80 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 420 -40 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -160 -260 0 1 {name=p4 lab=avdd}
C {devices/iopin.sym} -160 260 0 1 {name=p5 lab=avss}
T {ibias diode} -120 40 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 20 140 0 1 {name=MN0 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {reference unit, 1 uA in moderate inversion;
its gate is the nMOS bias of every block, since
a second nMOS diode would cost 1.1 uA more} -150 190 0 0 0.2 0.2 {layer=11}
T {pMOS reference} 200 -230 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=MN1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {1:1 copy of ibias} 290 190 0 0 0.2 0.2 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 280 -140 0 1 {name=MP1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {pbias unit diode, 1 uA} 100 -90 0 0 0.2 0.2 {layer=11}
