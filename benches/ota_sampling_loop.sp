OTA differential loop gain in the PhiS unity-gain configuration
* ----------------------------------------------------------------------------
* ota_sampling_loop.sp   OTA loop gain in the sampling phase
* ----------------------------------------------------------------------------

.param dvdd = 1.8
.option reltol = 1e-4

* supplies and references
Vavdd   avdd_in   0          {vdd}
Ravdd   avdd_in   avdd       1
Ravss   avss      0          1
Vvcm    vcm_in    0          0.9
Rvcm    vcm_in    vcm        100
XCvcm   vcm       avss       sky130_fd_pr__cap_mim_m3_1 W=222 L=222 MF=1 m=1
Iibias  avdd      ibias      1u
Ribias  avdd      ibias      10meg
Vrefp   vrefp     0          1.3
Vrefn   vrefn     0          0.5

* PhiS phase levels, preset open
Vpre    pre       0          0
Vpreb   preb      0          {dvdd}
Vse     se        0          {dvdd}
Vseb    seb       0          0
Vug     ug        0          {dvdd}
Vugb    ugb       0          0
Vconv   conv      0          0
Vconvb  convb     0          {dvdd}
Vsl     sl        0          {dvdd}
Vslb    slb       0          0
Vp1     p1        0          {dvdd}
Vp1b    p1b       0          0
Vp2     p2        0          0
Vp2b    p2b       0          {dvdd}
Vp2a    p2a       0          0
Vp2ab   p2ab      0          {dvdd}
Vp2s    p2s       0          0
Vp2sb   p2sb      0          {dvdd}
Vaz     az        0          {dvdd}
Vazb    azb       0          0

* blocks
* The sampler is left out. Its Cvar hangs on the summing nodes, which the se
* switches hold at vcm in PhiS.
Xbias   ibias pbias avdd avss bias
Xcore   ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm ibias pbias avdd avss core
Xintsw  ginp_ug ginn_ug sump sumn zp zn outp outn vcm pre preb se seb ug ugb conv convb avdd avss intsw
Xrefsw  vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+       p1 p1b avdd avss refsw
Xpreamp outp outn vcm az azb conv convb pre_p pre_n ibias pbias avdd avss preamp

* loop break at the OTA inputs, outside the core
* Series voltage and shunt current injection (Middlebrook), both driven
* antisymmetrically, between the unity-gain switches and the core inputs.
Vbrkp   ginp_x    ginp_ug    dc 0 ac 1
Vbrkn   ginn_x    ginn_ug    dc 0 ac 1 180
Ibrkp   0         ginp_x     dc 0 ac 0
Ibrkn   0         ginn_x     dc 0 ac 0 180

* operating point
* In unity gain the OTA also has a solution with every node at 0 V, the one
* the preset avoids in the converter, and the extracted core settles there
* from any start. So the loop is closed through 1 uF above a few hertz, and
* each input takes its DC from the opposite output with three quarters of
* vcm mixed in, which leaves no operating point at 0 V.
Ccplp   ginp_x    ginp       1u
Ccpln   ginn_x    ginn       1u
Rholdp  outn      divp       3g
Rholdn  outp      divn       3g
Rvcmp   vcm       divp       1g
Rvcmn   vcm       divn       1g
Lholdp  divp      ginp       1e10
Lholdn  divn      ginn       1e10
.nodeset v(ginp)=0.9 v(ginn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
save v(ginp_x) v(ginn_x) v(ginp_ug) v(ginn_ug) i(vbrkp) i(vbrkn)

* voltage injection
ac dec 40 1 100meg
let tv = -(v(ginp_ug) - v(ginn_ug))/(v(ginp_x) - v(ginn_x))

* current injection
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter ibrkp acmag = 1
alter ibrkn acmag = 1
ac dec 40 1 100meg
let ti = (i(vbrkp) - i(vbrkn))/(2 - i(vbrkp) + i(vbrkn))

* loop gain
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*ph(t)
* The hold network takes part in the loop below about 100 Hz, so the
* crossing is searched above 1 kHz.
meas ac loop_ugf_hz when tmag=1 fall=1 from=1k
meas ac loop_phase_deg find tphase when tmag=1 fall=1 from=1k
* A loop already past -180 degrees at the crossing must give a negative margin.
if loop_phase_deg > 0
  let loop_phase_deg = loop_phase_deg - 360
end
let phase_margin_deg = 180 + loop_phase_deg
print phase_margin_deg
.endc

.end
