* ----------------------------------------------------------------------------
* bias.spice   bias mirrors from the ibias pin
* ----------------------------------------------------------------------------
.subckt bias ibias nbias pbias avdd avss

* ibias diode
XMN0 ibias ibias avss avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ reference unit, 1 uA in moderate inversion

* pMOS reference
XMN1 pbias ibias avss avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 1:1 copy of ibias
XMP1 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ pbias unit diode, 1 uA

* nMOS reference
XMP2 nbias pbias avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 1:1 copy of the pbias unit
XMN2 nbias nbias avss avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ nbias unit diode, keeps the pin apart from the tails

.ends bias
