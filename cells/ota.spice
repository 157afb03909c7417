* ----------------------------------------------------------------------------
* ota.spice   two-stage Miller fully differential OTA
* ----------------------------------------------------------------------------
.subckt ota inp inn outp outn vcmfb nbias pbias avdd avss

* input pair
XM1 x0n inp tail avss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ weak inversion for gm/Id near 23
XM2 x0p inn tail avss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ matches XM1

* tail
XM3a tail nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ seven units of the cmfb tail, so the cmfb share balances stage 1 at zero error
XM3b tail nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM3a
XM3c tail nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM3a
XM3d tail nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM3a
XM3e tail nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM3a
XM3f tail nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM3a
XM3g tail nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM3a

* cascodes
XM4 x1n vcas x0n avss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ lifts stage 1 output resistance above the loads
XM5 x1p vcas x0p avss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ matches XM4

* cascode bias
XM6 vcas pbias avdd avdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long and narrow, about 0.15 uA of the stage 1 budget
XM7 vcas vcas stack avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ two Vgs stack, tracks the input pair and cascode
XM8 stack stack avss avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matches XM7

* stage 1 loads
XM11 x1n vcmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=33.6 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78 m=1 $ whole stage 1 load, 7/4 of the cmfb diode less 4% for its higher drain voltage
XM12 x1p vcmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=33.6 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78 m=1 $ matches XM11

* output stage
XM13 outp x1n avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ lvt keeps x1n high enough for the cascode
XM14 outn x1p avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ matches XM13
XM15 outp nbias avss avss sky130_fd_pr__nfet_01v8 L=2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1 $ 2.8 units, under 4 uA at every corner
XM16 outn nbias avss avss sky130_fd_pr__nfet_01v8 L=2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1 $ matches XM15

* compensation
XR1 x1n zn avss sky130_fd_pr__res_high_po_0p35 L=35 mult=1 m=1 $ near 1/gm of XM13, moves the zero into the left half plane
XR2 x1p zp avss sky130_fd_pr__res_high_po_0p35 L=35 mult=1 m=1 $ matches XR1
XC1 zn outp sky130_fd_pr__cap_mim_m3_1 W=21.1 L=21.1 MF=1 m=1 $ 0.9 pF sets GBW with gm of XM1
XC2 zp outn sky130_fd_pr__cap_mim_m3_1 W=21.1 L=21.1 MF=1 m=1 $ matches XC1

.ends ota
