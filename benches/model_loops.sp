Small-signal figures of the converter model: OTA gain and decision noise
* ----------------------------------------------------------------------------
* model_loops.sp   OTA gain, preamplifier gain and noise in Phi2
* ----------------------------------------------------------------------------
.include phi2_load.inc
.include ota_phi2.inc

* comparator as in the converter
* The preamplifier of phi2_load.inc converts, az open. Each storage gate takes
* its DC from the node that az ties it to, through 1e9 H, so the operating
* point is the stored one and the hold is open at every noise frequency.
Lgatep  xpreamp.gate_p  xpreamp.mid_n  1e9
Lgaten  xpreamp.gate_n  xpreamp.mid_p  1e9
Vstrb   strb   0  0
Xlatch  pre_p pre_n strb comp avdd avss latch
XCcomp  comp avss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

.control
set num_threads=1
op

* OTA open-loop gain at 1 Hz, preamplifier gain at 1 kHz
* The storage-gate holds take part below about 100 Hz.
ac lin 1 1 1
let ota_gain = mag((v(outp) - v(outn))/(v(ginp) - v(ginn)))
print ota_gain
ac lin 1 1k 1k
let pre_gain = mag((v(pre_p) - v(pre_n))/(v(outp) - v(outn)))
print pre_gain

* noise at the integrator output and at the preamplifier output
* Both are .noise estimates of a clocked circuit, taken in the Phi2 state.
noise v(outp,outn) vbrkp dec 20 1k 1g
let ota_noise_v = onoise_total
print ota_noise_v
noise v(pre_p,pre_n) vbrkp dec 20 1k 1g
let pre_noise_v = onoise_total
print pre_noise_v
.endc
.end
