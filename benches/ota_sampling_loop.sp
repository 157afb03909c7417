OTA differential loop gain in the PhiS unity-gain configuration
* ----------------------------------------------------------------------------
* ota_sampling_loop.sp   OTA loop gain in the sampling phase
* ----------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice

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
Xota    inp inn outp outn vcmfb nbias pbias avdd avss ota
Xcmfb   outp outn vcm vcmfb nbias avdd avss cmfb

* unity-gain switches and offset capacitors
Rsfbp   outn  fbp   5k
Rsfbn   outp  fbn   5k
XCoffp  sump  fbp   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCoffn  sumn  fbn   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Rssump  sump  vcm   5k
Rssumn  sumn  vcm   5k
XCwirep outp  avss  sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1 m=1
XCwiren outn  avss  sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1 m=1

* loop break at the OTA gates
* The gates take their DC from the feedback nodes with three quarters of
* vcm mixed in, so the operating point cannot settle with the outputs at 0 V.
Rdivp   fbp   divp  3g
Rdivn   fbn   divn  3g
Rvcmp   vcm   divp  1g
Rvcmn   vcm   divn  1g
Ldivp   divp  inp   1e12
Ldivn   divn  inn   1e12
Cinjp   inp   injp  1u
Cinjn   inn   injn  1u
Vinjp   injp  0     dc 0 ac 1
Vinjn   injn  0     dc 0 ac 1 180

* measures
* The gates are driven with +1 and -1, so by symmetry v(fbn) is the loop gain.
.save v(fbn)
.ac dec 40 1 100meg
.meas ac loop_ugf_hz      when vdb(fbn)=0
.meas ac loop_phase       find vp(fbn) when vdb(fbn)=0
.meas ac phase_margin_deg param='180+loop_phase*180/3.14159265'

.control
set num_threads=1
.endc

.end
