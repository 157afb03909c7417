Latch alone: 1 mV decisions of alternating sign about the preamp's resting level
* ----------------------------------------------------------------------------
* latch_check.sp   bare latch deciding 1 mV at its own input
* ----------------------------------------------------------------------------
.param small=1m edge=1n sedge=0.2n
.param half=1.25u t1=0.25u t_end={t1+10*half+0.1u}
.csparam supply={vdd}
.csparam half={half}
.csparam t1={t1}
.csparam t_end={t_end}

* supplies
Vavdd   avdd_in  0        {vdd}
Ravdd   avdd_in  avdd     1
Ravss   avss     0        1

* bias and vcm
Iibias  avdd     ibias    1u
Ribias  avdd     ibias    10meg
Vvcm    vcm      0        0.9

* ----------------------------------------------------------------------------
* Resting level
* ----------------------------------------------------------------------------
* The preamplifier stays in offset storage, where its outputs stand at the
* end of az in a conversion. They set the latch's input common mode and drive
* nothing here.
Vaz     az       0        {dvdd}
Vazb    azb      0        0
Vconv   conv     0        0
Vconvb  convb    0        {dvdd}
Xbias   ibias pbias avdd avss bias
Xpreamp vcm vcm vcm az azb conv convb pre_p pre_n ibias pbias avdd avss preamp

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* 1 mV of alternating sign, turning as each strobe falls. The strobe is high
* in the second half of each 2.5 us cycle, with the 0.2 ns edges of the phase
* driver's output.
Vstrobe strobe   0  pulse(0 {dvdd} {t1+half} {sedge} {sedge} {half-sedge} {2*half} 5)
Vlatch  ldiff    0  pwl(0 {-small} {t1+2*half} {-small} {t1+2*half+edge} {small}
+                       {t1+4*half} {small} {t1+4*half+edge} {-small}
+                       {t1+6*half} {-small} {t1+6*half+edge} {small}
+                       {t1+8*half} {small} {t1+8*half+edge} {-small})
Blatp   lat_p    0  v=(v(pre_p)+v(pre_n))/2+v(ldiff)/2
Blatn   lat_n    0  v=(v(pre_p)+v(pre_n))/2-v(ldiff)/2
Xlatch  lat_p lat_n strobe comp avdd avss latch

* The SR latch starts high, so that the first decision turns it too. Its
* symmetric operating point puts both outputs at mid-rail, where their
* crowbar current sags lvdd by 0.27 V and the pair cannot fire at 1 mV.
.ic v(comp)={dvdd}

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(strobe) v(comp)
tran 0.2n $&t_end 0 1n
rusage time
let mid = supply/2

* Wrong decisions
* Each decision is read 10 ns before its strobe falls and must take the sign
* of the input. Each read starts at -1, so that a failed measure leaves the
* figure unprinted.
compose expect values 0 1 0 1 0
let latch_errors = 0
let judged = 0
let k = 0
while k lt 5
  let t_judge = t1 + (2*k + 2)*half - 10n
  let comp_v = -1
  meas tran comp_v find v(comp) at=$&t_judge
  if comp_v gt -0.5
    let judged = judged + 1
    if (comp_v gt mid) ne expect[k]
      let latch_errors = latch_errors + 1
    end
  end
  let k = k + 1
end
if judged eq 5
  print latch_errors
else
  echo a decision of comp could not be read
end

* Decision time
* Strobe at mid-rail to comp at mid-rail, the slowest of the five decisions,
* each of which turns comp before its strobe falls. A failed measure keeps
* its old value, so each starts at -1, and a decision that does not turn in
* time leaves the figure unprinted.
let latch_decision_ns = 0
let turned = 0
let k = 0
while k lt 5
  let t_from = t1 + (2*k + 1)*half - 20n
  let turn = -1
  meas tran turn trig v(strobe) val=$&mid td=$&t_from rise=1 targ v(comp) val=$&mid td=$&t_from cross=1
  if (turn gt 0) and (turn lt half)
    let turned = turned + 1
    if 1e9*turn gt latch_decision_ns
      let latch_decision_ns = 1e9*turn
    end
  end
  let k = k + 1
end
if turned eq 5
  print latch_decision_ns
else
  echo a 1 mV decision did not turn comp
end
.endc
.end
