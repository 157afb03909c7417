* ----------------------------------------------------------------------------
* ota_loop.inc   loop-gain, open-loop gain and current measures in Phi2
* ----------------------------------------------------------------------------
* The deck that includes this first includes ota_phi2.inc.

.control
set num_threads=1
save v(zp) v(zn) v(zp_cint) v(zn_cint) v(outp) v(outn) v(ginp) v(ginn) i(vbrkp) i(vbrkn) i(vcore)

* core current
* The OTA and cmfb share the core's one avdd pin, so only their sum is seen
* here. cmfb_loop, which places the two cells apart, prints each.
op
let core_current_ua = i(vcore)*1e6
print core_current_ua

* voltage injection
ac dec 40 1 100meg
let tv = -(v(zp) - v(zn))/(v(zp_cint) - v(zn_cint))
let aol = (v(outp) - v(outn))/(v(ginp) - v(ginn))

* current injection
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter ibrkp acmag = 1
alter ibrkn acmag = 1
ac dec 40 1 100meg
let ti = (i(vbrkp) - i(vbrkn))/(2 - i(vbrkp) + i(vbrkn))

* loop gain
* The hold inductors take part in the loop below about 100 Hz, so the
* crossing is searched above 1 kHz.
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*ph(t)
meas ac loop_ugf_hz when tmag=1 fall=1 from=1k
meas ac loop_phase_deg find tphase when tmag=1 fall=1 from=1k
* A loop already past -180 degrees at the crossing must give a negative margin.
if loop_phase_deg > 0
  let loop_phase_deg = loop_phase_deg - 360
end
let phase_margin_deg = 180 + loop_phase_deg
print phase_margin_deg

* open-loop gain
* Output over input voltage of the OTA, taken with the loop closed, is its
* loaded open-loop gain whatever drives its inputs.
setplot ac1
let amag = mag(aol)
meas ac a0 find amag at=1
meas ac a_100k find amag at=1e5
let a0_db = 20*log10(a0)
let gbw_hz = 1e5*a_100k
print a0_db gbw_hz
.endc

.end
