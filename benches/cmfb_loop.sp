Common-mode loop gain of the OTA and CMFB in the Phi2 configuration
* ----------------------------------------------------------------------------
* cmfb_loop.sp   common-mode loop gain at a held differential output
* ----------------------------------------------------------------------------
.include phi2_load.inc

.param vdiff = 0
.param dvdd = 1.8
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
* The loop is broken at vcmfb, a net inside the core, so the core's three
* cells are placed here one by one, connected as spice/core.spice connects them.
Xbias   ibias pbias avdd avss bias
Xota    ginp ginn outp outn vcmfb_ota ibias pbias avdd_ota avss ota
Xcmfb   outp outn vcm vcmfb ibias avdd_cmfb avss cmfb
Xcaps   x1p x1n x2p x2n y2p y2n sump sumn zp zn ginp ginn vcm avss caparray

* loop break at vcmfb
* Series voltage and shunt current injection (Middlebrook), so the OTA's own
* load devices load the cmfb output and the loop gain stays exact.
Vbrk    vcmfb_ota vcmfb      dc 0 ac 1
Ibrk    0         vcmfb_ota  dc 0 ac 0

* differential hold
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

.control
set num_threads=1
save v(vcmfb) v(vcmfb_ota) v(outp) v(outn) i(vbrk) i(vota) i(vcmfb)
+    @m.xota.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
+    @m.xota.xm6.msky130_fd_pr__pfet_01v8[id]
+    @m.xota.xm13.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xm14.msky130_fd_pr__pfet_01v8_lvt[id]

* block currents
op
let ota_current_ua = i(vota)*1e6
let cmfb_current_ua = i(vcmfb)*1e6
let stage1_current_ua = 1e6*(@m.xota.xm11.msky130_fd_pr__pfet_01v8_lvt[id]
+                            + @m.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
+                            + @m.xota.xm6.msky130_fd_pr__pfet_01v8[id])
let stage2_current_ua = 1e6*(@m.xota.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
+                            + @m.xota.xm14.msky130_fd_pr__pfet_01v8_lvt[id])
let vdiff_v = v(outp) - v(outn)
let out_cm_v = (v(outp) + v(outn))/2
print ota_current_ua cmfb_current_ua stage1_current_ua stage2_current_ua vdiff_v out_cm_v

* voltage injection
ac dec 40 1 100meg
let tv = -v(vcmfb)/v(vcmfb_ota)

* current injection
alter vbrk acmag = 0
alter ibrk acmag = 1
ac dec 40 1 100meg
let ti = i(vbrk)/(1 - i(vbrk))

* loop gain
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*ph(t)
meas ac cm_ugf_hz when tmag=1 fall=1
meas ac cm_phase_deg find tphase when tmag=1 fall=1
let tdb = db(t)
meas ac cm_dc_gain_db find tdb at=1
* A loop already past -180 degrees at the crossing must give a negative margin.
if cm_phase_deg > 0
  let cm_phase_deg = cm_phase_deg - 360
end
let phase_margin_deg = 180 + cm_phase_deg
print phase_margin_deg
.endc

.end
