* ----------------------------------------------------------------------------
* tiny_cell.spice   two-device cell for the schematic writer tests
* ----------------------------------------------------------------------------
.subckt tiny in out avdd avss

* inverter
XMN out in avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum size
XMP out in avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cest_out out avss 2f $ wire estimate

.ends tiny
