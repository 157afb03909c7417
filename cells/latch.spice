* ----------------------------------------------------------------------------
* latch.spice   StrongARM comparator latch with SR output
* ----------------------------------------------------------------------------
.subckt latch pre_p pre_n strobe comp avdd avss

* input pair
XM1 drain_p pre_p tail avss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ 4 um^2 keeps the latch offset low
XM2 drain_n pre_n tail avss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ matched to XM1
XM3 tail strobe avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ strobe switch, strong enough to decide fast

* regenerative pair
XM4 latch_n latch_p drain_p avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ short channel for regeneration speed
XM5 latch_p latch_n drain_n avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matched to XM4
XM6 latch_n latch_p avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ short channel for regeneration speed
XM7 latch_p latch_n avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matched to XM6

* reset devices
XM8 latch_n strobe avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ precharge within the low strobe
XM9 latch_p strobe avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ matched to XM8
XM10 drain_p strobe avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ clears the pair drains, no memory between decisions
XM11 drain_n strobe avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ matched to XM10

* set and reset buffers
XM12 set latch_n avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1 $ both latch nodes see the same load in every state
XM13 set latch_n avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ minimum inverter
XM14 reset latch_p avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1 $ matched to XM12
XM15 reset latch_p avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ matched to XM13

* output SR latch
XM16 comp reset nor_p avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1 $ series pull-up of the NOR
XM17 nor_p comp_b avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1 $ series pull-up of the NOR
XM18 comp reset avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ reset pull-down
XM19 comp comp_b avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ hold pull-down
XM20 comp_b set nor_n avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1 $ mirror of XM16
XM21 nor_n comp avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1 $ mirror of XM17
XM22 comp_b set avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ set pull-down
XM23 comp_b comp avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ hold pull-down

.ends latch
