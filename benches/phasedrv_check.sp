phase driver non-overlap check
* ----------------------------------------------------------------------------
* phasedrv_check.sp   phase driver gaps, edges and idle current
* ----------------------------------------------------------------------------

* supplies
* dvdd equals the analog supply at every corner.
Vdd dvdd_s 0 {vdd}
Rdd dvdd_s dvdd 1
Vss dvss_s 0 0
Rss dvss_s dvss 1

* controller edges
* One controller edge every 400 ns: cycle 0 rise, cycle 0 fall, cycle 3 rise,
* cycle 4 fall, two steps (subtract, then add), the end of conversion, and the
* start of the next frame. The Cvar attach phase opens at the first step.
Vpre c_pre dvss pwl(0n 0 200n 0 201n {dvdd} 600n {dvdd} 601n 0 3800n 0 3801n {dvdd} 4200n {dvdd} 4201n 0)
Vs c_s dvss pwl(0n 0 200n 0 201n {dvdd} 1000n {dvdd} 1001n 0 3800n 0 3801n {dvdd})
Vaz c_az dvss pwl(0n 0 200n 0 201n {dvdd} 1000n {dvdd} 1001n 0 3800n 0 3801n {dvdd})
Vug c_ug dvss pwl(0n 0 600n 0 601n {dvdd} 1000n {dvdd} 1001n 0 4200n 0 4201n {dvdd})
Vatt c_att dvss pwl(0n {dvdd} 1800n {dvdd} 1801n 0 3800n 0 3801n {dvdd})
Vconv c_conv dvss pwl(0n {dvdd} 200n {dvdd} 201n 0 1000n 0 1001n {dvdd} 3800n {dvdd} 3801n 0)
Vp1 c_p1 dvss pwl(0n 0 200n 0 201n {dvdd} 1000n {dvdd} 1001n 0 1400n 0 1401n {dvdd} 1800n {dvdd} 1801n 0 2200n 0 2201n {dvdd} 2600n {dvdd} 2601n 0 3000n 0 3001n {dvdd} 3400n {dvdd} 3401n 0 3800n 0 3801n {dvdd})
Vp2 c_p2 dvss pwl(0n 0 1800n 0 1801n {dvdd} 2200n {dvdd} 2201n 0 2600n 0 2601n {dvdd} 3000n {dvdd} 3001n 0)
Vp2a c_p2a dvss pwl(0n 0 2600n 0 2601n {dvdd} 3000n {dvdd} 3001n 0)
Vp2s c_p2s dvss pwl(0n 0 1800n 0 1801n {dvdd} 2200n {dvdd} 2201n 0)
Vstrb c_strb dvss pwl(0n 0 1400n 0 1401n {dvdd} 1800n {dvdd} 1801n 0 2200n 0 2201n {dvdd} 2600n {dvdd} 2601n 0 3000n 0 3001n {dvdd} 3400n {dvdd} 3401n 0)

* phase driver
Xdrv c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb pre preb se seb sl slb az azb ug ugb att attb conv convb p1 p1b p2 p2b p2a p2ab p2s p2sb strb p1l p1lb dvdd dvss phasedrv

* switch gate loads
Cest_pre   pre   dvss 100f
Cest_preb  preb  dvss 100f
Cest_se    se    dvss 100f
Cest_seb   seb   dvss 100f
Cest_sl    sl    dvss 150f
Cest_slb   slb   dvss 150f
Cest_az    az    dvss 100f
Cest_azb   azb   dvss 100f
Cest_ug    ug    dvss 100f
Cest_ugb   ugb   dvss 100f
Cest_att   att   dvss 100f
Cest_attb  attb  dvss 100f
Cest_conv  conv  dvss 150f
Cest_convb convb dvss 150f
Cest_p1    p1    dvss 100f
Cest_p1b   p1b   dvss 100f
Cest_p1l   p1l   dvss 100f
Cest_p1lb  p1lb  dvss 100f
Cest_p2    p2    dvss 100f
Cest_p2b   p2b   dvss 100f
Cest_p2a   p2a   dvss 100f
Cest_p2ab  p2ab  dvss 100f
Cest_p2s   p2s   dvss 100f
Cest_p2sb  p2sb  dvss 100f
Cest_strb  strb  dvss 100f

.option reltol=1e-4
.tran 1n 4600n

.control
set num_threads=1
save dvdd Vdd#branch c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb pre preb se seb sl slb az azb ug ugb att attb conv convb p1 p1b p2 p2b p2a p2ab p2s p2sb strb p1l p1lb
run

let supply = v(dvdd)[0]
let lo = 0.1 * supply
let mid = 0.5 * supply
let hi = 0.9 * supply

* Switch timing
* A switch is off once its phase is below 10% and its complement above 90%,
* and starts to close when either crosses the other way. A failed measure
* leaves its sentinel of 1 s in place, so the gap it feeds fails its limit.

* cycle 0 rising edge, conv opens
let a = 1
let b = 1
meas tran a WHEN v(conv)=$&lo FALL=1 TD=200n
meas tran b WHEN v(convb)=$&hi RISE=1 TD=200n
let t_off = (a + b + abs(a - b)) / 2
let t_on = 1
foreach x pre se sl az p1
  let a = 1
  let b = 1
  meas tran a WHEN v($x)=$&lo RISE=1 TD=200n
  meas tran b WHEN v({$x}b)=$&hi FALL=1 TD=200n
  let t_on = (t_on + a - abs(t_on - a)) / 2
  let t_on = (t_on + b - abs(t_on - b)) / 2
end
let gap_conv_s_ns = (t_on - t_off) * 1e9

* cycle 0 falling edge, preset opens before unity gain
let a = 1
let b = 1
let c = 1
let d = 1
meas tran a WHEN v(pre)=$&lo FALL=1 TD=600n
meas tran b WHEN v(preb)=$&hi RISE=1 TD=600n
meas tran c WHEN v(ug)=$&lo RISE=1 TD=600n
meas tran d WHEN v(ugb)=$&hi FALL=1 TD=600n
let gap_pre_ug_ns = ((c + d - abs(c - d)) / 2 - (a + b + abs(a - b)) / 2) * 1e9

* cycle 3 rising edge, bottom plate first, then conv
let a = 1
let b = 1
let c = 1
let d = 1
meas tran a WHEN v(se)=$&lo FALL=1 TD=1000n
meas tran b WHEN v(seb)=$&hi RISE=1 TD=1000n
meas tran c WHEN v(sl)=$&hi FALL=1 TD=1000n
meas tran d WHEN v(slb)=$&lo RISE=1 TD=1000n
let gap_se_sl_ns = ((c + d - abs(c - d)) / 2 - (a + b + abs(a - b)) / 2) * 1e9
let t_off = 0
let t_on = 1
foreach x se sl az ug p1
  let a = 1
  let b = 1
  meas tran a WHEN v($x)=$&lo FALL=1 TD=1000n
  meas tran b WHEN v({$x}b)=$&hi RISE=1 TD=1000n
  let t_off = (t_off + a + abs(t_off - a)) / 2
  let t_off = (t_off + b + abs(t_off - b)) / 2
end
let a = 1
let b = 1
meas tran a WHEN v(conv)=$&lo RISE=1 TD=1000n
meas tran b WHEN v(convb)=$&hi FALL=1 TD=1000n
let t_on = (a + b - abs(a - b)) / 2
let gap_s_conv_ns = (t_on - t_off) * 1e9

* step edges, Phi1 against Phi2 and its polarity
let gap_p1_p2_ns = 1e9
let gap_p2_p1_ns = 1e9
foreach step 1 2 3 4
  if $step = 1
    set td = 1800n
    set opening = ( p1 p1l att )
    set closing = ( p2 p2s )
  end
  if $step = 2
    set td = 2200n
    set opening = ( p2 p2s )
    set closing = ( p1 p1l )
  end
  if $step = 3
    set td = 2600n
    set opening = ( p1 p1l )
    set closing = ( p2 p2a )
  end
  if $step = 4
    set td = 3000n
    set opening = ( p2 p2a )
    set closing = ( p1 p1l )
  end
  let t_off = 0
  let t_on = 1
  foreach x $opening
    let a = 1
    let b = 1
    meas tran a WHEN v($x)=$&lo FALL=1 TD=$td
    meas tran b WHEN v({$x}b)=$&hi RISE=1 TD=$td
    let t_off = (t_off + a + abs(t_off - a)) / 2
    let t_off = (t_off + b + abs(t_off - b)) / 2
  end
  foreach x $closing
    let a = 1
    let b = 1
    meas tran a WHEN v($x)=$&lo RISE=1 TD=$td
    meas tran b WHEN v({$x}b)=$&hi FALL=1 TD=$td
    let t_on = (t_on + a - abs(t_on - a)) / 2
    let t_on = (t_on + b - abs(t_on - b)) / 2
  end
  let g = (t_on - t_off) * 1e9
  if $step = 1 | $step = 3
    let gap_p1_p2_ns = (gap_p1_p2_ns + g - abs(gap_p1_p2_ns - g)) / 2
  else
    let gap_p2_p1_ns = (gap_p2_p1_ns + g - abs(gap_p2_p1_ns - g)) / 2
  end
end

* Y2 short
* The resets open at p1's 50% fall and the short at p1l's; the share and
* the polarity cross close at the 50% rise of p2 or its polarity phase.
let gap_reset_short_ns = 1e9
let gap_short_share_ns = 1e9
foreach td 1800n 2600n
  let a = 1
  let b = 1
  let c = 1
  let d = 1
  meas tran a WHEN v(p1)=$&mid FALL=1 TD=$td
  meas tran b WHEN v(p1l)=$&mid FALL=1 TD=$td
  meas tran c WHEN v(p2)=$&mid RISE=1 TD=$td
  meas tran d WHEN v(p2a)=$&mid RISE=1 TD=$td
  if $td = 1800n
    meas tran d WHEN v(p2s)=$&mid RISE=1 TD=$td
  end
  let g = (b - a) * 1e9
  let gap_reset_short_ns = (gap_reset_short_ns + g - abs(gap_reset_short_ns - g)) / 2
  let g = ((c + d - abs(c - d)) / 2 - b) * 1e9
  let gap_short_share_ns = (gap_short_share_ns + g - abs(gap_short_share_ns - g)) / 2
end

* Edges and delays
* Edges are 10% to 90% at the first rise and fall of every output and its
* complement. Delays run from the input's 50% point to the output's.
let edge_max_ns = 0
let skew_max_ns = 0
foreach x pre se sl az ug att conv p1 p1l p2 p2a p2s
  let a = 1
  let b = 1
  let c = 1
  let d = 1
  meas tran a TRIG v($x) VAL=$&lo RISE=1 TARG v($x) VAL=$&hi RISE=1
  meas tran b TRIG v($x) VAL=$&hi FALL=1 TARG v($x) VAL=$&lo FALL=1
  meas tran c TRIG v({$x}b) VAL=$&lo RISE=1 TARG v({$x}b) VAL=$&hi RISE=1
  meas tran d TRIG v({$x}b) VAL=$&hi FALL=1 TARG v({$x}b) VAL=$&lo FALL=1
  let e = (a + b + abs(a - b)) / 2
  let e = (e + c + abs(e - c)) / 2
  let e = (e + d + abs(e - d)) / 2 * 1e9
  let edge_max_ns = (edge_max_ns + e + abs(edge_max_ns - e)) / 2
  let a = 1
  let b = -1
  meas tran a WHEN v($x)=$&mid RISE=1
  meas tran b WHEN v({$x}b)=$&mid FALL=1
  let e = abs(a - b) * 1e9
  let skew_max_ns = (skew_max_ns + e + abs(skew_max_ns - e)) / 2
  let a = 1
  let b = -1
  meas tran a WHEN v($x)=$&mid FALL=1
  meas tran b WHEN v({$x}b)=$&mid RISE=1
  let e = abs(a - b) * 1e9
  let skew_max_ns = (skew_max_ns + e + abs(skew_max_ns - e)) / 2
end
let a = 1
let b = 1
meas tran a TRIG v(strb) VAL=$&lo RISE=1 TARG v(strb) VAL=$&hi RISE=1
meas tran b TRIG v(strb) VAL=$&hi FALL=1 TARG v(strb) VAL=$&lo FALL=1
let e = (a + b + abs(a - b)) / 2 * 1e9
let edge_max_ns = (edge_max_ns + e + abs(edge_max_ns - e)) / 2

let rise_delay_min_ns = 1e9
let rise_delay_max_ns = 0
let fall_delay_max_ns = 0
foreach y pre se sl az ug att conv p1 p2 p2a p2s
  set u = c_$y
  strcmp early $y se
  strcmp late $y sl
  if $early = 0 | $late = 0
    set u = c_s
  end
  let a = 1
  meas tran a TRIG v($u) VAL=$&mid RISE=1 TARG v($y) VAL=$&mid RISE=1
  let rise_delay_min_ns = (rise_delay_min_ns + a * 1e9 - abs(rise_delay_min_ns - a * 1e9)) / 2
  let rise_delay_max_ns = (rise_delay_max_ns + a * 1e9 + abs(rise_delay_max_ns - a * 1e9)) / 2
  if $late <> 0
    let a = 1
    meas tran a TRIG v($u) VAL=$&mid FALL=1 TARG v($y) VAL=$&mid FALL=1
    let fall_delay_max_ns = (fall_delay_max_ns + a * 1e9 + abs(fall_delay_max_ns - a * 1e9)) / 2
  end
end
let a = 1
meas tran a TRIG v(c_s) VAL=$&mid FALL=1 TARG v(sl) VAL=$&mid FALL=1
let sl_fall_delay_ns = a * 1e9
let a = 1
let b = 1
meas tran a TRIG v(c_strb) VAL=$&mid RISE=1 TARG v(strb) VAL=$&mid RISE=1
meas tran b TRIG v(c_strb) VAL=$&mid FALL=1 TARG v(strb) VAL=$&mid FALL=1
let strb_delay_ns = (a + b + abs(a - b)) / 2 * 1e9

* Idle current
* Vdd#branch is negative while the supply delivers current.
let a = -1
meas tran a AVG i(Vdd) FROM=4450n TO=4600n
let idle_current_na = -a * 1e9

let gap_min_ns = gap_conv_s_ns
let gap_max_ns = gap_conv_s_ns
foreach g gap_pre_ug_ns gap_se_sl_ns gap_s_conv_ns gap_p1_p2_ns gap_p2_p1_ns
  let gap_min_ns = (gap_min_ns + $g - abs(gap_min_ns - $g)) / 2
  let gap_max_ns = (gap_max_ns + $g + abs(gap_max_ns - $g)) / 2
end

print gap_conv_s_ns gap_pre_ug_ns gap_se_sl_ns gap_s_conv_ns gap_p1_p2_ns gap_p2_p1_ns
print gap_min_ns gap_max_ns
print gap_reset_short_ns gap_short_share_ns
print edge_max_ns skew_max_ns
print rise_delay_min_ns rise_delay_max_ns fall_delay_max_ns sl_fall_delay_ns strb_delay_ns
print idle_current_na
.endc

.end
