* ----------------------------------------------------------------------------
* ota_phi2.inc   core, loop break and operating point in Phi2
* ----------------------------------------------------------------------------
* The deck that includes this names the Phi2 network outside the core.

.param vdiff = 0
.param dvdd = 1.8
.option reltol = 1e-4

* supplies and references
Vavdd   avdd_in   0          {vdd}
Ravdd   avdd_in   avdd       1
Ravss   avss      0          1
Vcore   avdd      avdd_core  0
Vvcm    vcm_in    0          0.9
Rvcm    vcm_in    vcm        100
XCvcm   vcm       avss       sky130_fd_pr__cap_mim_m3_1 W=222 L=222 MF=1 m=1
Iibias  avdd      ibias      1u
Ribias  avdd      ibias      10meg

* blocks
Xbias   ibias pbias avdd avss bias
Xcore   ginp ginn outp outn sump sumn zp_cint zn_cint x1p x1n x2p x2n y2p y2n vcm ibias pbias
+       avdd_core avss core

* loop break at the Cint bottom plates
* Series voltage and shunt current injection (Middlebrook), both driven
* antisymmetrically, so the loop gain stays exact under the switch and Cint
* loading on either side of the break.
Vbrkp   zp_cint   zp         dc 0 ac 1
Vbrkn   zn_cint   zn         dc 0 ac 1 180
Ibrkp   0         zp_cint    dc 0 ac 0
Ibrkn   0         zn_cint    dc 0 ac 0 180

* OTA input operating point
* The OTA inputs only hold charge in Phi2, so each takes its DC from the
* opposite output through an inductor, offset by vdiff/2 so the outputs sit
* vdiff apart. Three quarters of vcm are mixed in, so the operating point
* cannot settle with the outputs at 0 V.
Vholdp  holdp     outn       {vdiff/2}
Vholdn  holdn     outp       {-vdiff/2}
Rholdp  holdp     divp       3g
Rholdn  holdn     divn       3g
Rvcmp   vcm       divp       1g
Rvcmn   vcm       divn       1g
Lholdp  divp      ginp       1e10
Lholdn  divn      ginn       1e10

* operating point
* Started at vcm, the search needs no gmin stepping at ff_1v98_70c.
.nodeset v(ginp)=0.9 v(ginn)=0.9 v(outp)=0.9 v(outn)=0.9
