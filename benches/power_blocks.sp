damsac supply current of each analog block over one conversion
* ----------------------------------------------------------------------------
* power_blocks.sp   supply current by block over one conversion
* ----------------------------------------------------------------------------
.param vin=0.01 gain=1 bits=10
.param clk_delay=2.5u rst_release=1u
.param period=2.5u
.param t_start={clk_delay} t_stop={clk_delay+14*period}
.param vcm_level=0.9 vref_level=0.8
.param gcode={gain-1}
.param g2={floor(gcode/4)} g1={floor(gcode/2)-2*floor(gcode/4)} g0={gcode-2*floor(gcode/2)}
.param n3={floor(bits/8)} n2={floor(bits/4)-2*floor(bits/8)} n1={floor(bits/2)-2*floor(bits/4)} n0={bits-2*floor(bits/2)}

* The controller's cell comes from the top level. The blocks are placed here
* one by one, as in damsac.spice, so that each avdd gets its own sense source.
.include ../spice/damsac.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vavdd     avdd_src 0 {vdd}
Ravdd     avdd_src avdd 1
Ravss     avss 0 1
Vdvdd     dvdd_src 0 {dvdd}
Rdvdd     dvdd_src dvdd 1
Rdvss     dvss 0 1

* one 0 V sense source per block
Vi_bias     avdd avdd_bias     0
Vi_core     avdd avdd_core     0
Vi_preamp   avdd avdd_preamp   0
Vi_latch    avdd avdd_latch    0
Vi_switches avdd avdd_switches 0
Vi_phasedrv dvdd dvdd_phasedrv 0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* references and vcm through 100 ohm, 100 pF outside the IP
Vrefp   vrefp_src 0 {vcm_level+vref_level/2}
Rrefp   vrefp_src vrefp 100
XCrefp  vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vrefn   vrefn_src 0 {vcm_level-vref_level/2}
Rrefn   vrefn_src vrefn 100
XCrefn  vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vvcm    vcm_src 0 {vcm_level}
Rvcm    vcm_src vcm 100
XCvcm   vcm 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1

* bias current from the analog supply, through its own sense source
Ibias   avdd_src ibias_src 1u
Rbias   avdd_src ibias_src 10meg
Vi_ibias ibias_src ibias 0

* input through 1 kOhm a side
Vinp    vinp_src 0 {vcm_level+vin/2}
Rinp    vinp_src vinp 1k
Vinn    vinn_src 0 {vcm_level-vin/2}
Rinn    vinn_src vinn 1k

* static controls
Vg2     gain2 0 {g2*dvdd}
Vg1     gain1 0 {g1*dvdd}
Vg0     gain0 0 {g0*dvdd}
Vn3     bits3 0 {n3*dvdd}
Vn2     bits2 0 {n2*dvdd}
Vn1     bits1 0 {n1*dvdd}
Vn0     bits0 0 {n0*dvdd}

* clock and reset, 5 ns edges through 100 ohm
Vclk    clk_src 0 pulse(0 {dvdd} {clk_delay} 5n 5n 1.245u 2.5u)
Rclk    clk_src clk 100
Vrst    rst_src 0 pwl(0 0 {rst_release} 0 {rst_release+5n} {dvdd})
Rrst    rst_src rst_n 100

* ----------------------------------------------------------------------------
* Converter blocks
* ----------------------------------------------------------------------------
Xbias     ibias pbias avdd_bias avss bias
Xcore     ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm ibias pbias avdd_core avss core
Xsampler  vinp vinn vcm sumn sump sl slb conv convb att attb gain2 gain1 gain0 avdd_switches avss sampler
Xrefsw    vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+         p1l p1lb avdd_switches avss refsw
Xintsw    ginp ginn sump sumn zp zn outp outn vcm pre preb se seb ug ugb conv convb avdd_switches avss intsw
Xpreamp   outp outn vcm az azb conv convb pre_p pre_n ibias pbias avdd_preamp avss preamp
Xlatch    pre_p pre_n strb comp avdd_latch avss latch

Xphase    c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb
+         pre preb se seb sl slb az azb ug ugb att attb conv convb p1 p1b p2 p2b p2a p2ab p2s p2sb strb
+         p1l p1lb dvdd_phasedrv dvss phasedrv
Xctrl     clk rst_n comp bits3 bits2 bits1 bits0
+         c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb
+         code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd dvss damsac_ctrl

* ----------------------------------------------------------------------------
* Simulation
* ----------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.control
set num_threads=1
.endc
.save i(vavdd) i(vi_bias) i(vi_core) i(vi_preamp) i(vi_latch) i(vi_switches) i(vi_phasedrv) i(vi_ibias)
+ v(outp) v(outn) v(pre_p) v(pre_n)
.tran 5n {t_stop+0.2u} 0 10n

* ----------------------------------------------------------------------------
* Average currents over the conversion, in uA
* ----------------------------------------------------------------------------
* The window is that of the convert bench's power_uw, so the sum of the
* analog blocks and ibias can be checked against it.
.meas tran avg_bias     avg i(vi_bias)     from={t_start} to={t_stop}
.meas tran avg_core     avg i(vi_core)     from={t_start} to={t_stop}
.meas tran avg_preamp   avg i(vi_preamp)   from={t_start} to={t_stop}
.meas tran avg_latch    avg i(vi_latch)    from={t_start} to={t_stop}
.meas tran avg_switches avg i(vi_switches) from={t_start} to={t_stop}
.meas tran avg_ibias    avg i(vi_ibias)    from={t_start} to={t_stop}
.meas tran avg_phasedrv avg i(vi_phasedrv) from={t_start} to={t_stop}
.meas tran avg_avdd     avg i(vavdd)       from={t_start} to={t_stop}

.meas tran i_bias_ua     param='1e6*avg_bias'
.meas tran i_core_ua     param='1e6*avg_core'
.meas tran i_preamp_ua   param='1e6*avg_preamp'
.meas tran i_latch_ua    param='1e6*avg_latch'
.meas tran i_switches_ua param='1e6*avg_switches'
.meas tran i_ibias_ua    param='1e6*avg_ibias'
.meas tran i_phasedrv_ua param='1e6*avg_phasedrv'
.meas tran i_total_ua    param='-1e6*avg_avdd'
.meas tran power_uw      param='-1e6*avg_avdd*vdd'

* ----------------------------------------------------------------------------
* Rails
* ----------------------------------------------------------------------------
.meas tran out_peak_v max par('max(v(outp),v(outn))') from={t_start} to={t_stop}
.meas tran out_low_v  min par('min(v(outp),v(outn))') from={t_start} to={t_stop}
.meas tran pre_peak_v max par('max(v(pre_p),v(pre_n))') from={t_start} to={t_stop}
.meas tran pre_low_v  min par('min(v(pre_p),v(pre_n))') from={t_start} to={t_stop}

.end
