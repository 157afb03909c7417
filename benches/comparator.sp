Comparator preamp and latch: kickback, decision time, memory, offset and node swing
* ----------------------------------------------------------------------------
* comparator.sp   preamp and latch transient with 1 mV decisions
* ----------------------------------------------------------------------------
.param big=0.4 small=1m edge=1n cedge=1n
.param half=1.25u t1=1u t2={t1+2*half} t3={t1+4*half} t4={t1+6*half}
.param t5={t1+8*half+0.6u}
.param t_search={t1+10*half} search_half=0.5u first_step=2m mid_rail={vdd/2}
.param t_end={t_search+12*search_half+0.1u}
.csparam supply={vdd}
.csparam half={half}
.csparam t1={t1}
.csparam t5={t5}
.csparam t_search={t_search}
.csparam search_half={search_half}
.csparam t_end={t_end}

* supplies
Vavdd   avdd_in  0        {vdd}
Ravdd   avdd_in  avdd     1
Ravss   avss     0        1
Vdvdd   dvdd_in  0        {dvdd}
Rdvdd   dvdd_in  dvdd     1
Rdvss   dvss     0        1

* bias and vcm
Iibias  avdd     ibias    1u
Ribias  avdd     ibias    10meg
Vvcm    vcm_in   0        0.9
Rvcm    vcm_in   vcm      100
XCvcm   vcm      avss     sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1

* ----------------------------------------------------------------------------
* Phases, through the phase driver as in the converter
* ----------------------------------------------------------------------------
* The controller drops c_az and raises c_conv on the same clock edge, t1, the
* end of PhiS; its output bridges give 1 ns edges. The phase driver opens az
* at once and closes conv after its two delay stages, the non-overlap gap in
* which az opens. The strobe is high in the second half of each 2.5 us cycle
* from then on, and then in six 1 us cycles of the offset search. The other
* phase inputs stay low.
Vcaz    c_az     0  pwl(0 {dvdd} {t1} {dvdd} {t1+cedge} 0)
Vcconv  c_conv   0  pwl(0 0 {t1} 0 {t1+cedge} {dvdd})
Vcstrb  c_strb   c_search  pulse(0 {dvdd} {t1+half} {cedge} {cedge} {half-cedge} {2*half} 5)
Vcsrch  c_search 0  pulse(0 {dvdd} {t_search+search_half} {cedge} {cedge} {search_half-cedge}
+                         {2*search_half} 6)

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Integrator outputs through 3 kOhm. Decisions at -0.4 V, +1 mV, +0.4 V,
* -1 mV and +1 mV, so each 1 mV decision follows a large step of the other
* sign. The last step, -1 mV to +1 mV, comes 0.6 us into its half cycle so
* that the strobe kick has died away before the time constant is taken.
Vdiff   diff 0 pwl(0 0 {t1} 0 {t1+edge} {-big} {t2} {-big} {t2+edge} {small}
+                  {t3} {small} {t3+edge} {big} {t4} {big} {t4+edge} {-small}
+                  {t5} {-small} {t5+edge} {small} {t_search} {small} {t_search+edge} 0)
Binp    ota_p 0 v=0.9+(v(diff)+v(trial))/2
Binn    ota_n 0 v=0.9-(v(diff)+v(trial))/2
Rotap   ota_p inp 3k
Rotan   ota_n inn 3k

* ----------------------------------------------------------------------------
* Offset search
* ----------------------------------------------------------------------------
* Successive approximation of the input at which comp turns, after offset
* storage and the five decisions above. The search starts at 0 V, and each
* decision moves the trial input against its sign by 2, 1, 0.5 ... 0.0625 mV,
* which spans +-3.94 mV. Each bit is sampled 20 ns after its strobe falls,
* while the SR latch holds comp, from a copy of comp that reads +-1 V,
* because a switch on comp itself would load the latch's 6 fF output with
* 1 pF. A bit rests at 0 V until it is sampled.
Bcopy   comp_copy 0 v=tanh(50*(v(comp)-mid_rail))
Vtake0  take0    0  pulse(0 {dvdd} {t_search+2*search_half+20n} 1n 1n 10n 1)
Vtake1  take1    0  pulse(0 {dvdd} {t_search+4*search_half+20n} 1n 1n 10n 1)
Vtake2  take2    0  pulse(0 {dvdd} {t_search+6*search_half+20n} 1n 1n 10n 1)
Vtake3  take3    0  pulse(0 {dvdd} {t_search+8*search_half+20n} 1n 1n 10n 1)
Vtake4  take4    0  pulse(0 {dvdd} {t_search+10*search_half+20n} 1n 1n 10n 1)
Vtake5  take5    0  pulse(0 {dvdd} {t_search+12*search_half+20n} 1n 1n 10n 1)
Stake0  comp_copy bit0 take0 0 track
Stake1  comp_copy bit1 take1 0 track
Stake2  comp_copy bit2 take2 0 track
Stake3  comp_copy bit3 take3 0 track
Stake4  comp_copy bit4 take4 0 track
Stake5  comp_copy bit5 take5 0 track
Cbit0   bit0     0    1p
Cbit1   bit1     0    1p
Cbit2   bit2     0    1p
Cbit3   bit3     0    1p
Cbit4   bit4     0    1p
Cbit5   bit5     0    1p
Rbit0   bit0     0    1e12
Rbit1   bit1     0    1e12
Rbit2   bit2     0    1e12
Rbit3   bit3     0    1e12
Rbit4   bit4     0    1e12
Rbit5   bit5     0    1e12
.model  track sw vt={dvdd/2} ron=1k roff=1e15
Btrial  trial 0 v=-first_step*(v(bit0) + v(bit1)/2 + v(bit2)/4 + v(bit3)/8 + v(bit4)/16 + v(bit5)/32)

* ----------------------------------------------------------------------------
* Blocks as in the converter
* ----------------------------------------------------------------------------
* The comparator with its phase driver, instance names as in damsac, so that
* its nodes read as in a conversion: v(xdut.xpreamp.net3).
.subckt cmpdut inp inn vcm nbias pbias c_az c_conv c_strb pre_p pre_n strb comp az
+       avdd avss dvdd dvss
Xphase  dvss dvss c_az dvss dvss c_conv dvss dvss dvss dvss c_strb
+       pre preb se seb sl slb az azb ug ugb att attb conv convb p1 p1b p2 p2b p2a p2ab p2s p2sb strb
+       p1l p1lb dvdd dvss phasedrv
Xpreamp inp inn vcm az azb conv convb pre_p pre_n nbias pbias avdd avss preamp
Xlatch  pre_p pre_n strb comp avdd avss latch
* conv and convb also drive the sampler's 16 and the integrator switches' 2
* vcm and feedback switches in the converter; their gates load them here
XMLn    vcm conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=18
XMLp    vcm convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=18
.ends cmpdut

* comp drives the controller's input bridge, which loads it with nothing, so
* comp is left unloaded here too: the lightest load gives the latch's output
* stack its largest swing.
Xbias   ibias pbias avdd avss bias
Xdut    inp inn vcm ibias pbias c_az c_conv c_strb pre_p pre_n strobe comp az
+       avdd avss dvdd dvss cmpdut

.option reltol=1e-4 method=gear
.control
set num_threads=1
* every node of the preamplifier and the latch: the internal nets of
* build/xschem/preamp.spice and latch.spice and the outputs they drive
set pnodes = ( gate_p gate_n mid_p mid_n net1 net2 net3 net4 net5 net6 net7 net8 net9 net10 net11 net12 net13 net14 net15 net16 net17 )
set lnodes = ( strobe_b lvdd latch_p latch_n comp_b net1 net2 net3 net4 net5 net6 net7 )
save v(pre_p) v(pre_n) v(strobe) v(comp) v(trial) v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5)
foreach n $pnodes
  save v(xdut.xpreamp.$n)
end
foreach n $lnodes
  save v(xdut.xlatch.$n)
end
* 1 ns steps at most: the edges are resolved by the step control, and the
* figures move less than 2% against 0.2 ns, at a quarter of the time
tran 0.2n $&t_end 0 1n
rusage time
let mid = supply/2
let pre_diff = v(pre_p) - v(pre_n)

* Kickback
meas tran peak_p max v(pre_p)
meas tran peak_n max v(pre_n)
meas tran low_p min v(pre_p)
meas tran low_n min v(pre_n)
let pre_peak_v = peak_p
if peak_n gt peak_p
  let pre_peak_v = peak_n
end
let pre_low_v = low_p
if low_n lt low_p
  let pre_low_v = low_n
end
let pre_over_avdd_v = pre_peak_v - supply
print pre_peak_v pre_low_v pre_over_avdd_v

* Node swing
* The highest and the lowest voltage that any node of the two cells reaches
* over the run, az opening included, against the supply rails (avss = 0).
* Limits: node_over_v <= 0.2 and node_under_v >= -0.2.
let node_hi = vecmax(v(comp))
let node_lo = vecmin(v(comp))
set hi_name = comp
set lo_name = comp
foreach n pre_p pre_n
  let hi_n = vecmax(v($n))
  let lo_n = vecmin(v($n))
  if hi_n gt node_hi
    let node_hi = hi_n
    set hi_name = $n
  end
  if lo_n lt node_lo
    let node_lo = lo_n
    set lo_name = $n
  end
end
foreach n $pnodes
  let hi_n = vecmax(v(xdut.xpreamp.$n))
  let lo_n = vecmin(v(xdut.xpreamp.$n))
  if hi_n gt node_hi
    let node_hi = hi_n
    set hi_name = xpreamp.$n
  end
  if lo_n lt node_lo
    let node_lo = lo_n
    set lo_name = xpreamp.$n
  end
end
foreach n $lnodes
  let hi_n = vecmax(v(xdut.xlatch.$n))
  let lo_n = vecmin(v(xdut.xlatch.$n))
  if hi_n gt node_hi
    let node_hi = hi_n
    set hi_name = xlatch.$n
  end
  if lo_n lt node_lo
    let node_lo = lo_n
    set lo_name = xlatch.$n
  end
end
let node_over_v = node_hi - supply
let node_under_v = node_lo
print node_over_v node_under_v
echo highest node: $hi_name, lowest node: $lo_name

* The output latch's NAND stack nodes on their own, which float whenever
* both devices of a stack are off
let stack_under_v = vecmin(v(xdut.xlatch.net6))
if vecmin(v(xdut.xlatch.net7)) lt stack_under_v
  let stack_under_v = vecmin(v(xdut.xlatch.net7))
end
print stack_under_v

* Wrong decisions
* Each decision is read 10 ns before its strobe falls. A failed measure keeps
* its old value, so each read starts at -1 and a decision that cannot be read
* leaves the figure unprinted.
compose expect values 0 1 1 0 1
let decision_errors = 0
let judged = 0
let k = 0
while k lt 5
  let t_judge = t1 + (2*k + 2)*half - 10n
  let comp_v = -1
  meas tran comp_v find v(comp) at=$&t_judge
  if comp_v gt -0.5
    let judged = judged + 1
    if (comp_v gt mid) ne expect[k]
      let decision_errors = decision_errors + 1
    end
  end
  let k = k + 1
end
if judged eq 5
  print decision_errors
else
  echo a decision of comp could not be read
end

* Residual offset
* The trial input after the sixth decision, within 0.0625 mV of the input
* at which comp turns. Every bit must have been taken at +-1 V, and six
* decisions of one sign leave the offset outside the search. In either case
* no figure is printed.
let t_found = t_end - 20n
let highs = 0
let lows = 0
foreach b bit0 bit1 bit2 bit3 bit4 bit5
  let bit_v = 0
  meas tran bit_v find v($b) at=$&t_found
  if bit_v gt 0.5
    let highs = highs + 1
  end
  if bit_v lt -0.5
    let lows = lows + 1
  end
end
let trial_v = 1
meas tran trial_v find v(trial) at=$&t_found
if (highs + lows ne 6) or (abs(trial_v) gt 4m)
  echo offset search incomplete: $&highs high and $&lows low bits
else
  if (highs eq 6) or (lows eq 6)
    echo offset search out of range: six decisions of one sign
  else
    let residual_offset_mv = 1e3*trial_v
    print residual_offset_mv
  end
end

* Decision time
* Strobe at mid-rail to comp at mid-rail, the slower of the two 1 mV
* decisions. Each follows a decision of the other sign, so comp must toggle
* before its strobe falls. A later crossing belongs to another decision, and
* then no figure is printed.
let t_b = t1 + 3*half - 20n
let t_d = t1 + 7*half - 20n
let rise_b = -1
let fall_d = -1
meas tran rise_b trig v(strobe) val=$&mid td=$&t_b rise=1 targ v(comp) val=$&mid td=$&t_b cross=1
meas tran fall_d trig v(strobe) val=$&mid td=$&t_d rise=1 targ v(comp) val=$&mid td=$&t_d cross=1
let turned = (rise_b gt 0) and (rise_b lt half) and (fall_d gt 0) and (fall_d lt half)
if turned
  let decision_ns = 1e9*rise_b
  if fall_d gt rise_b
    let decision_ns = 1e9*fall_d
  end
  print decision_ns
else
  echo a 1 mV decision did not turn comp
end

* Preamp time constant
* Time to 63% of the -1 mV to +1 mV step, against the value just before
* the last strobe
let t_settled = t1 + 9*half - 10n
meas tran before find pre_diff at=$&t5
meas tran settled find pre_diff at=$&t_settled
let target = before + 0.632*(settled - before)
let t63 = 0
meas tran t63 when pre_diff=$&target td=$&t5 rise=1
let preamp_out_mv = 1e3*settled
print preamp_out_mv
if t63 gt t5
  let preamp_tau_ns = 1e9*(t63 - t5)
  print preamp_tau_ns
else
  echo the preamp output did not reach 63% of its step
end
.endc
.end
