OTA differential loop gain in the Phi2 configuration at gain x1
* ----------------------------------------------------------------------------
* ota_loop.sp   OTA loop gain, open-loop gain and current in Phi2
* ----------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice

.param vdiff = 0
.option reltol = 1e-4

* supplies and references
Vavdd   avdd_in   0          {vdd}
Ravdd   avdd_in   avdd       1
Ravss   avss      0          1
Vota    avdd      avdd_ota   0
Vcmfb   avdd      avdd_cmfb  0
Vvcm    vcm_in    0          0.9
Rvcm    vcm_in    vcm        100
XCvcm   vcm       avss       sky130_fd_pr__cap_mim_m3_1 W=222 L=222 MF=1 m=1
Iibias  avdd      ibias      1u
Ribias  avdd      ibias      10meg

* blocks
Xbias   ibias nbias pbias avdd avss bias
Xota    inp inn outp outn vcmfb nbias pbias avdd_ota avss ota
Xcmfb   outp outn vcm vcmfb nbias avdd_cmfb avss cmfb

* integrator network, positive side
XCoffp  sump  fbp   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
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
XCoffn  sumn  fbn   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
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

* loop break at the OTA gates
* Each gate takes its DC from the opposite output, offset by vdiff/2 so
* the outputs sit vdiff apart. Three quarters of vcm are mixed in, so the
* operating point cannot settle with the outputs at 0 V.
Vholdp  holdp outn  {vdiff/2}
Vholdn  holdn outp  {-vdiff/2}
Rholdp  holdp divp  3g
Rholdn  holdn divn  3g
Rvcmp   vcm   divp  1g
Rvcmn   vcm   divn  1g
Ldivp   divp  fbp   1e12
Ldivn   divn  fbn   1e12
Lbrkp   fbp   inp   1e10
Lbrkn   fbn   inn   1e10
Cinjp   inp   injp  1u
Cinjn   inn   injn  1u
Vinjp   injp  0     dc 0 ac 1
Vinjn   injn  0     dc 0 ac 1 180

* measures
* The gates are driven with +1 and -1, so by symmetry v(fbn) is the loop
* gain and v(outp) the open-loop gain.
.save v(fbn) v(outp) v(outn) i(Vota) i(Vcmfb)
.ac dec 40 1 100meg
.meas ac loop_ugf_hz      when vdb(fbn)=0
.meas ac loop_phase       find vp(fbn) when vdb(fbn)=0
.meas ac phase_margin_deg param='180+loop_phase*180/3.14159265'
.meas ac opr_1            find vr(outp) at=1
.meas ac oni_1            find vi(outn) at=1
.meas ac onr_1            find vr(outn) at=1
.meas ac opi_1            find vi(outp) at=1
.meas ac a0_db            param='20*log10(sqrt((opr_1-onr_1)^2+(opi_1-oni_1)^2)/2)'
.meas ac opr_2            find vr(outp) at=1e5
.meas ac opi_2            find vi(outp) at=1e5
.meas ac onr_2            find vr(outn) at=1e5
.meas ac oni_2            find vi(outn) at=1e5
.meas ac gbw_hz           param='1e5*sqrt((opr_2-onr_2)^2+(opi_2-oni_2)^2)/2'
.meas ac ugf_hz           when vdb(outp)=0

.control
set num_threads=1
op
let iota = i(Vota)
let icmfb = i(Vcmfb)
let ota_current_ua = iota*1e6
let cmfb_current_ua = icmfb*1e6
echo "ota_current_ua = $&ota_current_ua"
echo "cmfb_current_ua = $&cmfb_current_ua"
.endc

.end
