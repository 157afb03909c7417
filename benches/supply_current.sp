Supply current of one damsac conversion
* ----------------------------------------------------------------------------
* supply_current.sp   avdd current over one conversion
* ----------------------------------------------------------------------------
.param vin=0.01 gain=1 bits=10
.param clk_delay=2.5u rst_release=1u
.param period=2.5u
.param t_stop={clk_delay+(bits+4)*period}
.csparam t_stop={t_stop}

.include ../spice/damsac.spice
.include pins.inc

* input through 1 kOhm a side
Vinp    vinp_src 0 {vcm_level+vin/2}
Rinp    vinp_src vinp 1k
Vinn    vinn_src 0 {vcm_level-vin/2}
Rinn    vinn_src vinn 1k

* The analysis runs from the control block, so that the current can be
* written out for tools/supply_current.py. A .tran card would run it twice,
* and the quit keeps batch mode from measuring again after it.
.option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear klu
.save i(vavdd)
.meas tran iavdd avg i(vavdd) from={clk_delay} to={t_stop}
.meas tran power_uw param='-iavdd*vdd*1e6'
.meas tran window_start param='clk_delay'
.meas tran window_stop param='t_stop'

.control
set num_threads=1
tran 5n $&t_stop 0 10n
wrdata supply_current.txt i(vavdd)
quit
.endc

.end
