Two damsac conversions at -90 and +90 mV with gain x8
* ----------------------------------------------------------------------------
* gain8.sp   endpoint gain error at x8 after offset removal
* ----------------------------------------------------------------------------
.param vin_low=-0.09 vin_high=0.09 gain=8 bits=10
.param clk_delay=2.5u rst_release=1u
.param period=2.5u frame={16*period}
.param t_low={clk_delay+14*period+1u} t_high={t_low+frame}

.include ../spice/damsac.spice
.include pins.inc

* input steps between the two frames, while the sampler is open
Vinp    vinp_src 0 pwl(0 {vcm_level+vin_low/2} {clk_delay+8*period} {vcm_level+vin_low/2} {clk_delay+8*period+100n} {vcm_level+vin_high/2})
Rinp    vinp_src vinp 1k
Vinn    vinn_src 0 pwl(0 {vcm_level-vin_low/2} {clk_delay+8*period} {vcm_level-vin_low/2} {clk_delay+8*period+100n} {vcm_level-vin_high/2})
Rinn    vinn_src vinn 1k

* KLU solves this transient 1.6 times faster than the default solver, with
* the same codes; no .noise runs in this deck, which KLU would break.
* reltol 3e-4 and a 25 ns step ceiling as in the convert bench, whose
* residues they move by 1 uV or less.
.option reltol=3e-4 abstol=1e-12 vntol=1e-6 method=gear klu
.control
set num_threads=1
.endc
.save v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
.tran 5n {t_high+0.2u} 0 25n

* ----------------------------------------------------------------------------
* Codes of the two frames, 10 bits on code[11:2]
* ----------------------------------------------------------------------------
.meas tran l9 find v(code11) at={t_low}
.meas tran l8 find v(code10) at={t_low}
.meas tran l7 find v(code9) at={t_low}
.meas tran l6 find v(code8) at={t_low}
.meas tran l5 find v(code7) at={t_low}
.meas tran l4 find v(code6) at={t_low}
.meas tran l3 find v(code5) at={t_low}
.meas tran l2 find v(code4) at={t_low}
.meas tran l1 find v(code3) at={t_low}
.meas tran l0 find v(code2) at={t_low}
.meas tran h9 find v(code11) at={t_high}
.meas tran h8 find v(code10) at={t_high}
.meas tran h7 find v(code9) at={t_high}
.meas tran h6 find v(code8) at={t_high}
.meas tran h5 find v(code7) at={t_high}
.meas tran h4 find v(code6) at={t_high}
.meas tran h3 find v(code5) at={t_high}
.meas tran h2 find v(code4) at={t_high}
.meas tran h1 find v(code3) at={t_high}
.meas tran h0 find v(code2) at={t_high}
.meas tran code_low param='(l9>dvdd/2)*512+(l8>dvdd/2)*256+(l7>dvdd/2)*128+(l6>dvdd/2)*64+(l5>dvdd/2)*32+(l4>dvdd/2)*16+(l3>dvdd/2)*8+(l2>dvdd/2)*4+(l1>dvdd/2)*2+(l0>dvdd/2)'
.meas tran code_high param='(h9>dvdd/2)*512+(h8>dvdd/2)*256+(h7>dvdd/2)*128+(h6>dvdd/2)*64+(h5>dvdd/2)*32+(h4>dvdd/2)*16+(h3>dvdd/2)*8+(h2>dvdd/2)*4+(h1>dvdd/2)*2+(h0>dvdd/2)'

* ----------------------------------------------------------------------------
* Gain error
* ----------------------------------------------------------------------------
* The span between the two codes, against the ideal span, removes the offset.
.meas tran offset_lsb param='(code_low+code_high)/2-511.5'
.meas tran gain_error_pct param='100*((code_high-code_low)/((vin_high-vin_low)/lsb)-1)'

.end
