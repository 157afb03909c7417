damsac start-up from 0 V through a 10 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp   supply ramp, reset release, first valid conversion
* ----------------------------------------------------------------------------
.param vin=0.01 gain=1 bits=10
.param ramp=10u rst_release=30u period=2.5u
.param clk_delay={period/2}
.param frame1={rst_release+clk_delay} frame2={frame1+16*period}
.param t_code={frame2+14*period+1u}
.param vcm_level=0.9 vref_level=0.8
.param lsb={1.6/1024/gain}
.param gcode={gain-1}
.param g2={floor(gcode/4)} g1={floor(gcode/2)-2*floor(gcode/4)} g0={gcode-2*floor(gcode/2)}
.param n3={floor(bits/8)} n2={floor(bits/4)-2*floor(bits/8)} n1={floor(bits/2)-2*floor(bits/4)} n0={bits-2*floor(bits/2)}

.include ../spice/damsac.spice

* supplies ramp through 1 ohm
Vavdd   avdd_src 0 pwl(0 0 {ramp} {vdd})
Ravdd   avdd_src avdd 1
Ravss   avss 0 1
Vdvdd   dvdd_src 0 pwl(0 0 {ramp} {dvdd})
Rdvdd   dvdd_src dvdd 1
Rdvss   dvss 0 1

* references come up with the supply
Vrefp   vrefp_src 0 pwl(0 0 {ramp} {vcm_level+vref_level/2})
Rrefp   vrefp_src vrefp 100
XCrefp  vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vrefn   vrefn_src 0 pwl(0 0 {ramp} {vcm_level-vref_level/2})
Rrefn   vrefn_src vrefn 100
XCrefn  vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vvcm    vcm_src 0 pwl(0 0 {ramp} {vcm_level})
Rvcm    vcm_src vcm 100
XCvcm   vcm 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vinp    vinp_src 0 pwl(0 0 {ramp} {vcm_level+vin/2})
Rinp    vinp_src vinp 1k
Vinn    vinn_src 0 pwl(0 0 {ramp} {vcm_level-vin/2})
Rinn    vinn_src vinn 1k

* bias current
Ibias   avdd_src ibias pwl(0 0 {ramp} 1u)
Rbias   avdd_src ibias 10meg

* static controls
Vg2     gain2 0 pwl(0 0 {ramp} {g2*dvdd})
Vg1     gain1 0 pwl(0 0 {ramp} {g1*dvdd})
Vg0     gain0 0 pwl(0 0 {ramp} {g0*dvdd})
Vn3     bits3 0 pwl(0 0 {ramp} {n3*dvdd})
Vn2     bits2 0 pwl(0 0 {ramp} {n2*dvdd})
Vn1     bits1 0 pwl(0 0 {ramp} {n1*dvdd})
Vn0     bits0 0 pwl(0 0 {ramp} {n0*dvdd})

* clock runs from the start, reset held for 30 us
Vclk    clk_src 0 pulse(0 {dvdd} {clk_delay} 5n 5n 1.245u 2.5u)
Rclk    clk_src clk 100
* Released 0.3 us after a falling clock edge, so that the release is not
* raced against the falling-edge flip-flops.
Vrst    rst_src 0 pwl(0 0 {rst_release+0.3u} 0 {rst_release+0.3u+5n} {dvdd})
Rrst    rst_src rst_n 100

Xdut    avdd avss dvdd dvss vinp vinn vrefp vrefn vcm ibias clk rst_n
+       gain2 gain1 gain0 bits3 bits2 bits1 bits0
+       code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid damsac

* KLU solves this transient 1.6 times faster than the default solver, with
* the same codes; no .noise runs in this deck, which KLU would break.
* The row asks for 20 mV of common mode and 6 LSB; at reltol 1e-3 the bench
* gives the same first code and common mode, and settle_us within 0.1 ns, as
* at 1e-4 (tt_1v80_27c), in 0.6 of the time.
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear klu
.control
set num_threads=1
.endc
.save v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(valid) v(xdut.outp) v(xdut.outn)
.tran 10n {t_code+0.2u} 0 20n uic

* ----------------------------------------------------------------------------
* Output common mode
* ----------------------------------------------------------------------------
* The preset holds the outputs at vcm through reset, so the common mode is
* judged again at the end of PhiS in the first two frames, with the preset open.
.meas tran t_in when par('abs((v(xdut.outp)+v(xdut.outn))/2-0.9)')=0.02 cross=last from=0 to={rst_release}
.meas tran cm_frame1 find par('(v(xdut.outp)+v(xdut.outn))/2') at={frame1+3*period-20n}
.meas tran cm_frame2 find par('(v(xdut.outp)+v(xdut.outn))/2') at={frame2+3*period-20n}

* ----------------------------------------------------------------------------
* First valid conversion
* ----------------------------------------------------------------------------
.meas tran valid_frame1 max v(valid) from={frame1} to={frame2}
.meas tran valid_frame2 find v(valid) at={t_code}
.meas tran b9 find v(code11) at={t_code}
.meas tran b8 find v(code10) at={t_code}
.meas tran b7 find v(code9) at={t_code}
.meas tran b6 find v(code8) at={t_code}
.meas tran b5 find v(code7) at={t_code}
.meas tran b4 find v(code6) at={t_code}
.meas tran b3 find v(code5) at={t_code}
.meas tran b2 find v(code4) at={t_code}
.meas tran b1 find v(code3) at={t_code}
.meas tran b0 find v(code2) at={t_code}
.meas tran first_code param='(b9>dvdd/2)*512+(b8>dvdd/2)*256+(b7>dvdd/2)*128+(b6>dvdd/2)*64+(b5>dvdd/2)*32+(b4>dvdd/2)*16+(b3>dvdd/2)*8+(b2>dvdd/2)*4+(b1>dvdd/2)*2+(b0>dvdd/2)'
.meas tran first_error_lsb param='first_code-(512+vin/lsb-0.5)'

* ----------------------------------------------------------------------------
* Settling figure
* ----------------------------------------------------------------------------
* Any failed condition reports 999 us, so the row fails on it.
.meas tran settle_us param='(abs(cm_frame1-0.9)<0.02 && abs(cm_frame2-0.9)<0.02 && valid_frame1<dvdd/2 && valid_frame2>dvdd/2 && abs(first_error_lsb)<=6) ? t_in*1e6 : 999'

.end
