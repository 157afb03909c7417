v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
delaygate.sch   ramp delay stage released by an enable
--------------------------------------------------------------} -20 -330 0 0 0.3 0.3 {}
T {The ramp discharges only while in and en are both high, so the
output rises one delay D after the later of the two. Either input
falling recharges the ramp at once.} -20 360 0 0 0.25 0.25 {layer=8}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=dvdd}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=dvss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 0 190 0 0 {name=p5 lab=en}
C {devices/opin.sym} 420 0 0 0 {name=p4 lab=out}
N 0 -200 120 -200 {lab=dvdd}
N 120 -200 200 -200 {lab=dvdd}
N 200 -200 320 -200 {lab=dvdd}
N 0 300 120 300 {lab=dvss}
N 120 300 200 300 {lab=dvss}
N 200 300 320 300 {lab=dvss}
N 0 0 60 0 {lab=in}
N 60 -100 60 0 {lab=in}
N 60 0 60 100 {lab=in}
N 60 -100 80 -100 {lab=in}
N 60 100 80 100 {lab=in}
N 0 190 80 190 {lab=en}
N 120 -200 120 -130 {lab=dvdd}
N 200 -200 200 -130 {lab=dvdd}
N 120 -70 120 0 {lab=ramp}
N 200 -70 200 0 {lab=ramp}
N 120 0 120 70 {lab=ramp}
N 120 0 200 0 {lab=ramp}
N 200 0 260 0 {lab=ramp}
N 120 130 120 160 {lab=tail}
N 120 220 120 300 {lab=dvss}
N 200 60 200 300 {lab=dvss}
N 260 -100 260 0 {lab=ramp}
N 260 0 260 100 {lab=ramp}
N 260 -100 280 -100 {lab=ramp}
N 260 100 280 100 {lab=ramp}
N 320 -200 320 -130 {lab=dvdd}
N 320 130 320 300 {lab=dvss}
N 320 -70 320 0 {lab=out}
N 320 0 320 70 {lab=out}
N 320 0 420 0 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l1 lab=dvdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=M5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l6 lab=dvdd}
T {recharge, on no timed edge} 140 -170 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 100 0 1 {name=l2 lab=dvss}
T {long channel sets D with C1} 140 120 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 100 190 0 0 {name=M6 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 190 0 1 {name=l7 lab=dvss}
T {short and wide, so D stays
that of the plain stage} 140 200 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 30 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l3 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=dvss}
