Common-mode loop gain of the OTA and CMFB in the Phi2 configuration
* ----------------------------------------------------------------------------
* cmfb_loop.sp   common-mode loop gain at a held differential output
* ----------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice

.param vdiff = 0
.option reltol = 1e-4

* supplies and references
Vavdd   avdd_in   0      {vdd}
Ravdd   avdd_in   avdd   1
Ravss   avss      0      1
Vvcm    vcm_in    0      0.9
Rvcm    vcm_in    vcm    100
XCvcm   vcm       avss   sky130_fd_pr__cap_mim_m3_1 W=222 L=222 MF=1 m=1
Iibias  avdd      ibias  1u
Ribias  avdd      ibias  10meg

* blocks
Xbias   ibias nbias pbias avdd avss bias
Xota    inp inn outp outn vcmfb_ota nbias pbias avdd avss ota
Xcmfb   outp outn vcm vcmfb nbias avdd avss cmfb

* integrator network, positive side
XCoffp  sump  inp   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCintp  sump  outn  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCvarp  sump  varp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Rvarp   varp  vcm   5k
Rc2p    sump  c2p   5k
XC2p    c2p   midp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Rc1p    midp  c1p   5k
XC1p    c1p   vcm   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Rprep   outp  prep  5k
XCprep  prep  vcm   sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XCwirep outp  avss  sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1 m=1

* integrator network, negative side
XCoffn  sumn  inn   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCintn  sumn  outp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCvarn  sumn  varn  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Rvarn   varn  vcm   5k
Rc2n    sumn  c2n   5k
XC2n    c2n   midn  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Rc1n    midn  c1n   5k
XC1n    c1n   vcm   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Rpren   outn  pren  5k
XCpren  pren  vcm   sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XCwiren outn  avss  sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1 m=1

* charge-holding nodes
* The summing and C1/C2 nodes float in Phi2, so bleeders give them the
* operating point they hold there.
Rbsump  sump  vcm   1e13
Rbsumn  sumn  vcm   1e13
Rbmidp  midp  vcm   1e13
Rbmidn  midn  vcm   1e13

* differential hold
* The OTA inputs take their DC from the opposite output, offset by vdiff/2
* so the outputs sit vdiff apart, with three quarters of vcm mixed in so the
* operating point cannot settle with the outputs at 0 V.
Vholdp  holdp outn  {vdiff/2}
Vholdn  holdn outp  {-vdiff/2}
Rholdp  holdp divp  3g
Rholdn  holdn divn  3g
Rvcmp   vcm   divp  1g
Rvcmn   vcm   divn  1g
Ldivp   divp  inp   1e12
Ldivn   divn  inn   1e12

* loop break at vcmfb
* The OTA side is driven, and the cmfb side keeps the gate load of the two
* OTA load devices it drives through replicas.
Lbrk    vcmfb     vcmfb_ota  1e10
Cinj    vcmfb_ota injc       1u
Vinj    injc      0          dc 0 ac 1 180
XMrep1  avdd vcmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=33.6 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78 m=1
XMrep2  avdd vcmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=33.6 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78 m=1

* measures
.save v(vcmfb)
.ac dec 40 1 100meg
.meas ac cm_ugf_hz        when vdb(vcmfb)=0
.meas ac cm_phase         find vp(vcmfb) when vdb(vcmfb)=0
.meas ac phase_margin_deg param='180+cm_phase*180/3.14159265'
.meas ac cm_dc_gain_db    find vdb(vcmfb) at=1

.control
set num_threads=1
.endc

.end
