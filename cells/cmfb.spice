* ----------------------------------------------------------------------------
* cmfb.spice   degenerated-pair common-mode feedback amplifier
* ----------------------------------------------------------------------------
.subckt cmfb outp outn vcm vcmfb nbias avdd avss

* pair on outp
XM1 vcmfb outp sa avss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ lvt, low Vgs keeps the tail out of triode at 0.5 V
XM2 ref vcm ra avss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ matches XM1

* pair on outn
XM3 vcmfb outn sb avss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ matches XM1
XM4 ref vcm rb avss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ matches XM1

* degeneration
XR1 sa da1 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ 6 segments, 2.0 MOhm keeps the pair linear past 0.4 V
XR2 da1 da2 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR3 da2 da3 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR4 da3 da4 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR5 da4 da5 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR6 da5 ra avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR7 sb db1 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR8 db1 db2 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR9 db2 db3 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR10 db3 db4 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR11 db4 db5 avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain
XR12 db5 rb avss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1 $ segment of the same chain

* tails
XM5 sa nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ about 0.2 uA, keeps the cell under 1 uA
XM6 ra nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM5
XM7 sb nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM5
XM8 rb nbias avss avss sky130_fd_pr__nfet_01v8 L=4 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 $ matches XM5

* loads
XM9 vcmfb vcmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ lvt diode leaves headroom for XM1, small gate load keeps the CM pole high
XM10 ref ref avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ matches XM9

.ends cmfb
