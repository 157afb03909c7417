C1/C2 halving ratio of the reference divider with its switches
* ----------------------------------------------------------------------------
* halving.sp   halving ratio of C1 and C2 over three shares
* ----------------------------------------------------------------------------
.param period=2.5u
.option reltol=1e-5 abstol=1e-15 vntol=1e-7 method=gear

* supplies and references, as the converter's pins see them
Vavdd   avdd_src  0      {vdd}
Ravdd   avdd_src  avdd   1
Ravss   avss      0      1
Vrefp   vrefp_src 0      1.3
Rrefp   vrefp_src vrefp  100
Vrefn   vrefn_src 0      0.5
Rrefn   vrefn_src vrefn  100
Vvcm    vcm_src   0      0.9
Rvcm    vcm_src   vcm    100
XCrefp  vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
XCrefn  vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
XCvcm   vcm   0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1

* summing nodes
* The integrator holds them at vcm. Cint and Coff take no part here, so their
* plates sit at vcm too, and the OTA idles in the same core.
Vsum    sum_src 0 0.9
Rsump   sum_src sump 100
Rsumn   sum_src sumn 100
Rzp     sum_src zp   100
Rzn     sum_src zn   100
Rgp     sum_src ginp 100
Rgn     sum_src ginn 100
Ibias   avdd_src ibias 1u
Rbias   avdd_src ibias 10meg
Xbias   ibias pbias avdd avss bias

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* C1 takes the reference while C2 is reset, then three shares follow, each
* after a reset of C2, as in the first conversion steps. The gaps are the
* phase driver's at ss_1v62_0c: the Y2 short opens 13 ns after the resets,
* the share and the cross close 15 ns after it, and the resets close 26 ns
* after the share opens. At a 0.59 us period a reset left unfinished shows in
* the second and third shares.
.param h={vdd} edge=1n half={period/2}
.param g1=13n g2=28n g3=26n
.param t1={period} t2={t1+period} t3={t2+period}
Vsl   sl_src   0 pwl(0 {h} {t1} {h} {t1+edge} 0)
Vp1   p1_src   0 pwl(0 {h} {t1} {h} {t1+edge} 0
+                    {t1+half+g3} 0 {t1+half+g3+edge} {h} {t2} {h} {t2+edge} 0
+                    {t2+half+g3} 0 {t2+half+g3+edge} {h} {t3} {h} {t3+edge} 0
+                    {t3+half+g3} 0 {t3+half+g3+edge} {h})
Vp1l  p1l_src  0 pwl(0 {h} {t1+g1} {h} {t1+g1+edge} 0
+                    {t1+half+g3} 0 {t1+half+g3+edge} {h} {t2+g1} {h} {t2+g1+edge} 0
+                    {t2+half+g3} 0 {t2+half+g3+edge} {h} {t3+g1} {h} {t3+g1+edge} 0
+                    {t3+half+g3} 0 {t3+half+g3+edge} {h})
Vp2   p2_src   0 pwl(0 0 {t1+g2} 0 {t1+g2+edge} {h} {t1+half} {h} {t1+half+edge} 0
+                    {t2+g2} 0 {t2+g2+edge} {h} {t2+half} {h} {t2+half+edge} 0
+                    {t3+g2} 0 {t3+g2+edge} {h} {t3+half} {h} {t3+half+edge} 0)
Vp2s  p2s      0 0
Vp2sb p2sb     0 {vdd}

* complements, edge for edge, and 100 ohm into every gate line
Bslb   slb_src   0 v={h} - v(sl_src)
Bp1b   p1b_src   0 v={h} - v(p1_src)
Bp1lb  p1lb_src  0 v={h} - v(p1l_src)
Bp2b   p2b_src   0 v={h} - v(p2_src)
Rsl    sl_src    sl    100
Rslb   slb_src   slb   100
Rp1    p1_src    p1    100
Rp1b   p1b_src   p1b   100
Rp1l   p1l_src   p1l   100
Rp1lb  p1lb_src  p1lb  100
Rp2    p2_src    p2    100
Rp2b   p2b_src   p2b   100
Rp2a   p2_src    p2a   100
Rp2ab  p2b_src   p2ab  100

* divider, in the drawn core
Xcore   ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm ibias pbias avdd avss core
Xrefsw  vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+       p1l p1lb avdd avss refsw

.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam half={half}
.csparam t_end={t3+period}

.control
set num_threads=1
save x1p x1n x2p x2n
tran 1n $&t_end
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)

* The share switch takes channel charge from X1 and X2 as it closes and
* gives it back as it opens, so each ratio is X1's own decay over a whole
* share, read after the reference switch and the share switch are open.
let t = t1 + 15n
meas tran x1_before find x1 at=$&t
let t = t1 + half - 10n
meas tran x2_shared find x2 at=$&t
meas tran x1_shared find x1 at=$&t
let t = t1 + half + 15n
meas tran x1_held1 find x1 at=$&t
let t = t2 + half + 15n
meas tran x1_held2 find x1 at=$&t
let t = t3 + half + 15n
meas tran x1_held3 find x1 at=$&t

let halving1_pct = 100 * (2 * x1_held1 / x1_before - 1)
let halving2_pct = 100 * (2 * x1_held2 / x1_held1 - 1)
let halving3_pct = 100 * (2 * x1_held3 / x1_held2 - 1)

* ratio and offset of the three shares
* Each share leaves X1 at r X1 + e, where e is the switches' charge. A fixed e
* grows in percent as X1 halves, so r and e are fitted apart, as the model
* fits the steps.
let mean_in = (x1_before + x1_held1 + x1_held2) / 3
let mean_out = (x1_held1 + x1_held2 + x1_held3) / 3
let d0 = x1_before - mean_in
let d1 = x1_held1 - mean_in
let d2 = x1_held2 - mean_in
let spread = d0 * d0 + d1 * d1 + d2 * d2
let ratio = (d0 * (x1_held1 - mean_out) + d1 * (x1_held2 - mean_out) + d2 * (x1_held3 - mean_out)) / spread
let halving_error_pct = 100 * (2 * ratio - 1)
let share_offset_mv = 1e3 * (mean_out - ratio * mean_in)
let share_pct = 100 * (2 * x2_shared / x1_before - 1)
let share_left_mv = 1e3 * (x1_shared - x2_shared)
print halving1_pct halving2_pct halving3_pct
print halving_error_pct share_offset_mv share_pct share_left_mv x1_before
.endc
.end
