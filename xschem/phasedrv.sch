v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
phasedrv.sch   non-overlapping switch phases and complements
--------------------------------------------------------------} -440 -460 0 0 0.3 0.3 {}
T {Each phase rises two delay stages after its controller edge and falls at once, so
phases that follow each other never overlap. sl falls one stage after se, so the
summing side opens before the input side (bottom-plate sampling). p1l, the Y2 short,
falls one stage after p1, and the last stage of p2 starts only once p1lb is high,
so the share and the polarity cross close one stage after the short has opened.
p2a and p2s take the timing of p2.} -440 880 0 0 0.25 0.25 {layer=8}
T {ports} -440 -340 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=c_pre}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=c_s}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=c_az}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=c_ug}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=c_att}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=c_conv}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=c_p1}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=c_p2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=c_p2a}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=c_p2s}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=c_strb}
C {devices/iopin.sym} -400 60 0 1 {name=p12 lab=dvdd}
C {devices/iopin.sym} -400 90 0 1 {name=p13 lab=dvss}
C {devices/opin.sym} -200 -300 0 0 {name=p14 lab=pre}
C {devices/opin.sym} -200 -270 0 0 {name=p15 lab=preb}
C {devices/opin.sym} -200 -240 0 0 {name=p16 lab=se}
C {devices/opin.sym} -200 -210 0 0 {name=p17 lab=seb}
C {devices/opin.sym} -200 -180 0 0 {name=p18 lab=sl}
C {devices/opin.sym} -200 -150 0 0 {name=p19 lab=slb}
C {devices/opin.sym} -200 -120 0 0 {name=p20 lab=az}
C {devices/opin.sym} -200 -90 0 0 {name=p21 lab=azb}
C {devices/opin.sym} -200 -60 0 0 {name=p22 lab=ug}
C {devices/opin.sym} -200 -30 0 0 {name=p23 lab=ugb}
C {devices/opin.sym} -200 0 0 0 {name=p24 lab=att}
C {devices/opin.sym} -200 30 0 0 {name=p25 lab=attb}
C {devices/opin.sym} -200 60 0 0 {name=p26 lab=conv}
C {devices/opin.sym} -200 90 0 0 {name=p27 lab=convb}
C {devices/opin.sym} -200 120 0 0 {name=p28 lab=p1}
C {devices/opin.sym} -200 150 0 0 {name=p29 lab=p1b}
C {devices/opin.sym} -200 180 0 0 {name=p30 lab=p2}
C {devices/opin.sym} -200 210 0 0 {name=p31 lab=p2b}
C {devices/opin.sym} -200 240 0 0 {name=p32 lab=p2a}
C {devices/opin.sym} -200 270 0 0 {name=p33 lab=p2ab}
C {devices/opin.sym} -200 300 0 0 {name=p34 lab=p2s}
C {devices/opin.sym} -200 330 0 0 {name=p35 lab=p2sb}
C {devices/opin.sym} -200 360 0 0 {name=p36 lab=strb}
C {devices/opin.sym} -200 390 0 0 {name=p37 lab=p1l}
C {devices/opin.sym} -200 420 0 0 {name=p38 lab=p1lb}

T {delay lines, two stages each} 60 -120 0 0 0.3 0.3 {layer=8}
N 60 0 140 0 {}
N 260 0 280 0 {}
N 320 0 340 0 {}
N 460 0 520 0 {}
C {devices/lab_pin.sym} 60 0 0 0 {name=l1 lab=c_pre,c_s,c_az,c_ug,c_att,c_conv,c_p1,c_p2}
C {delaystage.sym} 200 0 0 0 {name=XD1[7:0]}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l2 lab=dvdd}
C {devices/lab_pin.sym} 200 50 0 0 {name=l3 lab=dvss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l4 lab=t1_pre,t1_s,t1_az,t1_ug,t1_att,t1_conv,t1_p1,t1_p2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=t1_pre,t1_s,t1_az,t1_ug,t1_att,t1_conv,t1_p1}
C {delaystage.sym} 400 0 0 0 {name=XD2[6:0]}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l5 lab=dvdd}
C {devices/lab_pin.sym} 400 50 0 0 {name=l6 lab=dvss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l7 lab=t2_pre,t2_s,t2_az,t2_ug,t2_att,t2_conv,t2_p1}

T {Phi2 released by the Y2 short's gate} 60 110 0 0 0.2 0.2 {layer=13}
N 320 150 340 150 {}
N 320 170 340 170 {}
N 460 150 520 150 {}
C {devices/lab_pin.sym} 320 150 0 0 {name=l37 lab=t1_p2}
C {devices/lab_pin.sym} 320 170 0 0 {name=l38 lab=p1lb}
C {delaygate.sym} 400 150 0 0 {name=XG1}
C {devices/lab_pin.sym} 400 100 0 0 {name=l39 lab=dvdd}
C {devices/lab_pin.sym} 400 200 0 0 {name=l52 lab=dvss}
C {devices/lab_pin.sym} 520 150 0 1 {name=l53 lab=t2_p2}

T {PhiS late fall} 60 200 0 0 0.3 0.3 {layer=8}
N 20 300 60 300 {}
N 60 250 60 300 {}
N 60 300 60 350 {}
N 60 250 80 250 {}
N 60 350 80 350 {}
N 120 280 120 300 {}
N 120 300 120 320 {}
N 120 300 140 300 {}
N 260 300 320 300 {}
N 320 250 320 300 {}
N 320 300 320 350 {}
N 320 250 340 250 {}
N 320 350 340 350 {}
N 380 280 380 300 {}
N 380 300 380 320 {}
N 380 300 440 300 {}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 lab=c_s}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=M1 L=0.25 W=1.2 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l9 lab=dvdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l10 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=M2 L=0.15 W=0.42 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 350 0 1 {name=l11 lab=dvss}
C {devices/lab_pin.sym} 120 380 0 1 {name=l12 lab=dvss}
T {inverts PhiS so its fall
is timed by a long nMOS} 0 400 0 0 0.2 0.2 {layer=13}
C {delaystage.sym} 200 300 0 0 {name=XD3}
C {devices/lab_pin.sym} 200 250 0 0 {name=l13 lab=dvdd}
C {devices/lab_pin.sym} 200 350 0 0 {name=l14 lab=dvss}
C {sky130_fd_pr/pfet_01v8.sym} 360 250 0 0 {name=M3 L=0.25 W=1.2 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 220 0 1 {name=l15 lab=dvdd}
C {devices/lab_pin.sym} 380 250 0 1 {name=l16 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 350 0 0 {name=M4 L=0.15 W=0.42 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l17 lab=dvss}
C {devices/lab_pin.sym} 380 380 0 1 {name=l18 lab=dvss}
C {devices/lab_pin.sym} 440 300 0 1 {name=l19 lab=s_late}
T {back to PhiS polarity} 300 400 0 0 0.2 0.2 {layer=13}

T {Phi1 late fall} 60 1000 0 0 0.3 0.3 {layer=8}
N 20 1100 60 1100 {}
N 60 1050 60 1100 {}
N 60 1100 60 1150 {}
N 60 1050 80 1050 {}
N 60 1150 80 1150 {}
N 120 1080 120 1100 {}
N 120 1100 120 1120 {}
N 120 1100 140 1100 {}
N 260 1100 320 1100 {}
N 320 1050 320 1100 {}
N 320 1100 320 1150 {}
N 320 1050 340 1050 {}
N 320 1150 340 1150 {}
N 380 1080 380 1100 {}
N 380 1100 380 1120 {}
N 380 1100 440 1100 {}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l54 lab=c_p1}
C {sky130_fd_pr/pfet_01v8.sym} 100 1050 0 0 {name=M9 L=0.25 W=1.2 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1020 0 1 {name=l55 lab=dvdd}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l56 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1150 0 0 {name=M10 L=0.15 W=0.42 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1150 0 1 {name=l57 lab=dvss}
C {devices/lab_pin.sym} 120 1180 0 1 {name=l58 lab=dvss}
T {inverts Phi1 so its fall
is timed by a long nMOS} 0 1200 0 0 0.2 0.2 {layer=13}
C {delaystage.sym} 200 1100 0 0 {name=XD4}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l59 lab=dvdd}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l60 lab=dvss}
C {sky130_fd_pr/pfet_01v8.sym} 360 1050 0 0 {name=M11 L=0.25 W=1.2 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1020 0 1 {name=l61 lab=dvdd}
C {devices/lab_pin.sym} 380 1050 0 1 {name=l62 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1150 0 0 {name=M12 L=0.15 W=0.42 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1150 0 1 {name=l63 lab=dvss}
C {devices/lab_pin.sym} 380 1180 0 1 {name=l64 lab=dvss}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l65 lab=p1_late}
T {back to Phi1 polarity} 300 1200 0 0 0.2 0.2 {layer=13}

T {gated drivers, one a phase} 700 -120 0 0 0.3 0.3 {layer=8}
N 680 -20 740 -20 {}
N 680 20 740 20 {}
N 860 -20 920 -20 {}
N 860 20 920 20 {}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l20 lab=p1_late,c_pre,c_s,s_late,c_az,c_ug,c_att,c_conv,c_p1,c_p2,c_p2a,c_p2s}
C {devices/lab_pin.sym} 680 20 0 0 {name=l21 lab=t2_p1,t2_pre,t2_s,t2_s,t2_az,t2_ug,t2_att,t2_conv,t2_p1,t2_p2,t2_p2,t2_p2}
C {phaseout.sym} 800 0 0 0 {name=XO[11:0]}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l22 lab=dvdd}
C {devices/lab_pin.sym} 800 60 0 0 {name=l23 lab=dvss}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l24 lab=p1l,pre,se,sl,az,ug,att,conv,p1,p2,p2a,p2s}
C {devices/lab_pin.sym} 920 20 0 1 {name=l25 lab=p1lb,preb,seb,slb,azb,ugb,attb,convb,p1b,p2b,p2ab,p2sb}
T {edges under 1 ns into 150 fF of switch gates;
p1l rises with p1 and falls one stage after it} 700 90 0 0 0.2 0.2 {layer=13}

T {strobe buffer} 60 540 0 0 0.3 0.3 {layer=8}
N 20 640 60 640 {}
N 60 590 60 640 {}
N 60 640 60 690 {}
N 60 590 80 590 {}
N 60 690 80 690 {}
N 120 620 120 640 {}
N 120 640 120 660 {}
N 120 640 320 640 {}
N 320 590 320 640 {}
N 320 640 320 690 {}
N 320 590 340 590 {}
N 320 690 340 690 {}
N 380 620 380 640 {}
N 380 640 380 660 {}
N 380 640 440 640 {}
C {devices/lab_pin.sym} 20 640 0 0 {name=l26 lab=c_strb}
C {sky130_fd_pr/pfet_01v8.sym} 100 590 0 0 {name=M5 L=0.25 W=1.2 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 560 0 1 {name=l27 lab=dvdd}
C {devices/lab_pin.sym} 120 590 0 1 {name=l28 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 690 0 0 {name=M6 L=0.15 W=0.42 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l29 lab=dvss}
C {devices/lab_pin.sym} 120 720 0 1 {name=l30 lab=dvss}
T {input buffer} 0 740 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 360 590 0 0 {name=M7 L=0.25 W=3.2 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.09062 nrs=0.09062 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 560 0 1 {name=l31 lab=dvdd}
C {devices/lab_pin.sym} 380 590 0 1 {name=l32 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 690 0 0 {name=M8 L=0.15 W=0.8 nf=1 sa=0 sb=0 sd=0 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 690 0 1 {name=l33 lab=dvss}
C {devices/lab_pin.sym} 380 720 0 1 {name=l34 lab=dvss}
C {devices/lab_pin.sym} 440 640 0 1 {name=l35 lab=strb}
T {edge under 1 ns into the latch} 300 740 0 0 0.2 0.2 {layer=13}
