One damsac conversion of a DC input from the operating point
* ----------------------------------------------------------------------------
* convert.sp   one conversion: code, error, residues and supply power
* ----------------------------------------------------------------------------
.param vin=0.01 gain=1 bits=10
.param clk_delay=2.5u rst_release=1u
.param period=2.5u
* The code is updated at the rising edge of cycle bits + 4.
.param t_code={clk_delay+(bits+4)*period+1u}

.include ../spice/damsac.spice
.include pins.inc

* input through 1 kOhm a side
Vinp    vinp_src 0 {vcm_level+vin/2}
Rinp    vinp_src vinp 1k
Vinn    vinn_src 0 {vcm_level-vin/2}
Rinn    vinn_src vinn 1k

* KLU solves this transient 1.6 times faster than the default solver, with
* the same codes; no .noise runs in this deck, which KLU would break.
* reltol 3e-4 and a 25 ns step ceiling move every residue of the five 12-bit
* inputs at tt_1v80_27c by 1 uV or less against 1e-4 and 10 ns (0.003 LSB at
* 12 bits) and take a third less time.
.option reltol=3e-4 abstol=1e-12 vntol=1e-6 method=gear klu
.control
set num_threads=1
.endc
.save v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.outp) v(xdut.outn) v(xdut.pre_p) v(xdut.pre_n) v(xdut.x1p) v(xdut.x2p) i(vavdd)
.tran 5n {t_code+0.2u} 0 25n

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
.meas tran b11 find v(code11) at={t_code}
.meas tran b10 find v(code10) at={t_code}
.meas tran b9 find v(code9) at={t_code}
.meas tran b8 find v(code8) at={t_code}
.meas tran b7 find v(code7) at={t_code}
.meas tran b6 find v(code6) at={t_code}
.meas tran b5 find v(code5) at={t_code}
.meas tran b4 find v(code4) at={t_code}
.meas tran b3 find v(code3) at={t_code}
.meas tran b2 find v(code2) at={t_code}
.meas tran b1 find v(code1) at={t_code}
.meas tran b0 find v(code0) at={t_code}
.meas tran code param='(b11>dvdd/2)*2048+(b10>dvdd/2)*1024+(b9>dvdd/2)*512+(b8>dvdd/2)*256+(b7>dvdd/2)*128+(b6>dvdd/2)*64+(b5>dvdd/2)*32+(b4>dvdd/2)*16+(b3>dvdd/2)*8+(b2>dvdd/2)*4+(b1>dvdd/2)*2+(b0>dvdd/2)'
* An N-bit code is MSB-aligned, so it is judged against the N-bit code centre
* in N-bit LSBs.
.meas tran error_lsb param='code/pow(2,12-bits)-(pow(2,bits-1)+vin/lsb_n-0.5)'

* ----------------------------------------------------------------------------
* Residue judged by each decision
* ----------------------------------------------------------------------------
* Residue k is read 10 ns before the strobe that ends its cycle, k + 3.
* Past the last decision the last residue is read again, so every deck
* prints twelve.
.meas tran residue1 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(1,bits)+3)*period+1.25u-10n}
.meas tran residue2 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(2,bits)+3)*period+1.25u-10n}
.meas tran residue3 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(3,bits)+3)*period+1.25u-10n}
.meas tran residue4 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(4,bits)+3)*period+1.25u-10n}
.meas tran residue5 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(5,bits)+3)*period+1.25u-10n}
.meas tran residue6 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(6,bits)+3)*period+1.25u-10n}
.meas tran residue7 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(7,bits)+3)*period+1.25u-10n}
.meas tran residue8 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(8,bits)+3)*period+1.25u-10n}
.meas tran residue9 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(9,bits)+3)*period+1.25u-10n}
.meas tran residue10 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(10,bits)+3)*period+1.25u-10n}
.meas tran residue11 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(11,bits)+3)*period+1.25u-10n}
.meas tran residue12 find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+(min(12,bits)+3)*period+1.25u-10n}

* ----------------------------------------------------------------------------
* Input transfer, just before Cvar is detached at the start of cycle 5
* ----------------------------------------------------------------------------
.meas tran phiin_end find par('v(xdut.outp)-v(xdut.outn)') at={clk_delay+5*period-10n}
* in percent of the 0.8 V differential full scale
.meas tran phiin_error_fs_pct param='100*(phiin_end-gain*vin)/0.8'

* ----------------------------------------------------------------------------
* Reference share left unsettled at the end of the first Phi2
* ----------------------------------------------------------------------------
.meas tran share_left_mv find par('1e3*abs(v(xdut.x1p)-v(xdut.x2p))') at={clk_delay+5*period+1.25u-10n}

* ----------------------------------------------------------------------------
* Comparator input swing, latch kickback included
* ----------------------------------------------------------------------------
.meas tran pre_peak_v max par('max(v(xdut.pre_p),v(xdut.pre_n))') from={clk_delay} to={t_code}
.meas tran pre_low_v min par('min(v(xdut.pre_p),v(xdut.pre_n))') from={clk_delay} to={t_code}

* ----------------------------------------------------------------------------
* Analog supply power over the conversion, ibias included
* ----------------------------------------------------------------------------
.meas tran iavdd avg i(vavdd) from={clk_delay} to={clk_delay+(bits+4)*period}
.meas tran power_uw param='-iavdd*vdd*1e6'

.end
