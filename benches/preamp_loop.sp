Offset storage loop gain and gain of the comparator preamplifier
* ----------------------------------------------------------------------------
* preamp_loop.sp   offset storage loop gain of the comparator preamplifier
* ----------------------------------------------------------------------------

.option reltol=1e-4

* supplies
Vavdd avdd_in 0 {vdd}
Ravdd avdd_in avdd 1
Vprea avdd_pre_in 0 {vdd}
Rprea avdd_pre_in avdd_pre 1
Vdvdd dvdd_in 0 {dvdd}
Rdvdd dvdd_in dvdd 1

* bias and vcm
Iibias avdd ibias 1u
Ribias avdd ibias 10meg
Vvcm vcm_in 0 0.9
Rvcm vcm_in vcm 100
XCvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=223.4 L=223.4 MF=1 m=1

* phases, az closed and conv open
Vaz az 0 {dvdd}
Vazb azb 0 0
Vconv conv 0 0
Vconvb convb 0 {dvdd}
Vstrobe strobe 0 0

* integrator outputs
Vota ota 0 0.9
Rotap ota inp 3k
Rotan ota inn 3k

* blocks
Xbias ibias pbias avdd 0 bias
Xpre inp inn vcm az azb conv convb pre_p pre_n ibias pbias avdd_pre 0 preamp
Xlatch pre_p pre_n strobe comp avdd 0 latch
XCcomp comp 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* loop injection
* The loop closes inside the cell and is left whole, so the operating point is
* the real one. A differential test current goes into the first stage drains
* and the return ratio of the XM1/XM2 gm is T = gm*v(gate)/(i - gm*v(gate)).
* The internal node and device names must survive netlisting.
Iinjn 0 xpre.mid_n dc 0 ac 0.5
Iinjp 0 xpre.mid_p dc 0 ac -0.5

.control
set num_threads=1
save v(xpre.gate_p) v(xpre.gate_n) v(xpre.mid_p) v(xpre.mid_n) v(pre_p) v(pre_n) i(vprea)
op
let gm_in = @m.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
ac dec 40 100 1g
let vg = v(xpre.gate_p) - v(xpre.gate_n)
let gmv = op1.gm_in*vg/2
let t = gmv/(0.5 - gmv)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac unity_hz when tmag=1 fall=1
meas ac tphase_unity find tphase when tmag=1 fall=1
meas ac loop_gain_dc find tmag at=100
let stage2 = mag((v(pre_p) - v(pre_n))/(v(xpre.mid_p) - v(xpre.mid_n)))
meas ac stage2_dc find stage2 at=100
let phase_margin_deg = 180 + tphase_unity

* preamp_gain is the dc gain of both stages, gates to pre_p and pre_n
let preamp_gain = loop_gain_dc*stage2_dc
print unity_hz phase_margin_deg preamp_gain

* supply current from a transient, so the SR latch has settled
tran 10n 2u
meas tran iavg avg i(vprea) from=1u to=2u
let preamp_current_ua = -1e6*iavg
print preamp_current_ua
.endc
.end
