* ----------------------------------------------------------------------------
* intsw.spice   integrator reset, offset storage and preset switches
* ----------------------------------------------------------------------------
.subckt intsw ginp ginn sump sumn zp zn outp outn vcm pre preb se seb ug ugb conv convb avdd avss

* summing nodes to vcm
XMNsump sump se vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ opens first, so the sample is taken on the summing side
XMPsump sump seb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNsumn sumn se vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPsumn sumn seb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* Cint reset
XMNrstzp zp se vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ both Cint plates at vcm, so an OTA offset is not stored
XMPrstzp zp seb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNrstzn zn se vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPrstzn zn seb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* Cint feedback
XMNfbp zp conv outn avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ in series with 1 pF, a few kOhm is far inside the OTA bandwidth
XMPfbp zp convb outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNfbn zn conv outp avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPfbn zn convb outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* unity gain for offset storage
XMNugp ginp ug outn avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ equal gates on both inputs keep injection common mode
XMPugp ginp ugb outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNugn ginn ug outp avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPugn ginn ugb outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* preset
XMNprgp ginp pre vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ holds the OTA inputs at vcm, so the input pair conducts before unity gain closes
XMPprgp ginp preb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNprgn ginn pre vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPprgn ginn preb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMNprop outp pre outn avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ shorts the outputs and leaves their common mode to the cmfb loop, whose stage 1 a tie to vcm would leave at a rail
XMPprop outp preb outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* wire estimates
Cest_ginp ginp avss 5f $ wire estimate
Cest_ginn ginn avss 5f
Cest_zp zp avss 5f
Cest_zn zn avss 5f
Cest_outp outp avss 15f
Cest_outn outn avss 15f

.ends intsw
