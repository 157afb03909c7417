C1/C2 halving ratio and step gain of each polarity, integrator closed
* ----------------------------------------------------------------------------
* halving_loop.sp   halving ratio and polarity gain in closed loop
* ----------------------------------------------------------------------------
.param period=2.5u half=1.25u gap=20n edge=1n
.param t_s=2.5u t1={t_s+half}
.param t2={t1+period} t3={t1+2*period} t4={t1+3*period} t5={t1+4*period}
.param t6={t1+5*period} t7={t1+6*period} t8={t1+7*period} t9={t1+8*period}
.param t_end={t9+period}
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
Ibias   avdd_src ibias 1u
Rbias   avdd_src ibias 10meg

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* PhiS with its preset, then nine cycles of Phi2 and Phi1. C1 is charged
* in PhiS and again in cycle 5, which has no share:
*   cycle   1    2    3    4    5         6    7    8    9
*   step    sub  add  add  add  recharge  add  sub  sub  sub
* The output goes 0, -0.4, -0.2, -0.1, -0.05, +0.35, +0.15, +0.05, 0 V.
* The Y2 short opens half a gap after each Phi1 ends.
.param h={vdd}
Vpre  pre_src  0 pwl(0 {h} 0.5u {h} {0.5u+edge} 0)
Vse   se_src   0 pwl(0 {h} {t_s} {h} {t_s+edge} 0)
Vug   ug_src   0 pwl(0 0 {0.5u+gap} 0 {0.5u+gap+edge} {h} {t_s} {h} {t_s+edge} 0)
Vconv conv_src 0 pwl(0 0 {t_s+gap} 0 {t_s+gap+edge} {h})
Vsl   sl_src   0 pwl(0 {h} {t_s+10n} {h} {t_s+10n+edge} 0
+                    {t5} 0 {t5+edge} {h} {t5+half} {h} {t5+half+edge} 0)
Vp1   p1_src   0 pwl(0 {h} {t1} {h} {t1+edge} 0
+                    {t1+half+gap} 0 {t1+half+gap+edge} {h} {t2} {h} {t2+edge} 0
+                    {t2+half+gap} 0 {t2+half+gap+edge} {h} {t3} {h} {t3+edge} 0
+                    {t3+half+gap} 0 {t3+half+gap+edge} {h} {t4} {h} {t4+edge} 0
+                    {t4+half+gap} 0 {t4+half+gap+edge} {h} {t6} {h} {t6+edge} 0
+                    {t6+half+gap} 0 {t6+half+gap+edge} {h} {t7} {h} {t7+edge} 0
+                    {t7+half+gap} 0 {t7+half+gap+edge} {h} {t8} {h} {t8+edge} 0
+                    {t8+half+gap} 0 {t8+half+gap+edge} {h} {t9} {h} {t9+edge} 0
+                    {t9+half+gap} 0 {t9+half+gap+edge} {h})
Vp1l  p1l_src  0 pwl(0 {h} {t1+gap/2} {h} {t1+gap/2+edge} 0
+                    {t1+half+gap} 0 {t1+half+gap+edge} {h} {t2+gap/2} {h} {t2+gap/2+edge} 0
+                    {t2+half+gap} 0 {t2+half+gap+edge} {h} {t3+gap/2} {h} {t3+gap/2+edge} 0
+                    {t3+half+gap} 0 {t3+half+gap+edge} {h} {t4+gap/2} {h} {t4+gap/2+edge} 0
+                    {t4+half+gap} 0 {t4+half+gap+edge} {h} {t6+gap/2} {h} {t6+gap/2+edge} 0
+                    {t6+half+gap} 0 {t6+half+gap+edge} {h} {t7+gap/2} {h} {t7+gap/2+edge} 0
+                    {t7+half+gap} 0 {t7+half+gap+edge} {h} {t8+gap/2} {h} {t8+gap/2+edge} 0
+                    {t8+half+gap} 0 {t8+half+gap+edge} {h} {t9+gap/2} {h} {t9+gap/2+edge} 0
+                    {t9+half+gap} 0 {t9+half+gap+edge} {h})
Vp2   p2_src   0 pwl(0 0
+                    {t1+gap} 0 {t1+gap+edge} {h} {t1+half} {h} {t1+half+edge} 0
+                    {t2+gap} 0 {t2+gap+edge} {h} {t2+half} {h} {t2+half+edge} 0
+                    {t3+gap} 0 {t3+gap+edge} {h} {t3+half} {h} {t3+half+edge} 0
+                    {t4+gap} 0 {t4+gap+edge} {h} {t4+half} {h} {t4+half+edge} 0
+                    {t6+gap} 0 {t6+gap+edge} {h} {t6+half} {h} {t6+half+edge} 0
+                    {t7+gap} 0 {t7+gap+edge} {h} {t7+half} {h} {t7+half+edge} 0
+                    {t8+gap} 0 {t8+gap+edge} {h} {t8+half} {h} {t8+half+edge} 0
+                    {t9+gap} 0 {t9+gap+edge} {h} {t9+half} {h} {t9+half+edge} 0)
Vp2a  p2a_src  0 pwl(0 0
+                    {t2+gap} 0 {t2+gap+edge} {h} {t2+half} {h} {t2+half+edge} 0
+                    {t3+gap} 0 {t3+gap+edge} {h} {t3+half} {h} {t3+half+edge} 0
+                    {t4+gap} 0 {t4+gap+edge} {h} {t4+half} {h} {t4+half+edge} 0
+                    {t6+gap} 0 {t6+gap+edge} {h} {t6+half} {h} {t6+half+edge} 0)
Vp2s  p2s_src  0 pwl(0 0
+                    {t1+gap} 0 {t1+gap+edge} {h} {t1+half} {h} {t1+half+edge} 0
+                    {t7+gap} 0 {t7+gap+edge} {h} {t7+half} {h} {t7+half+edge} 0
+                    {t8+gap} 0 {t8+gap+edge} {h} {t8+half} {h} {t8+half+edge} 0
+                    {t9+gap} 0 {t9+gap+edge} {h} {t9+half} {h} {t9+half+edge} 0)

* complements, edge for edge, and 100 ohm into every gate line
Bpreb  preb_src  0 v={h} - v(pre_src)
Bseb   seb_src   0 v={h} - v(se_src)
Bugb   ugb_src   0 v={h} - v(ug_src)
Bconvb convb_src 0 v={h} - v(conv_src)
Bslb   slb_src   0 v={h} - v(sl_src)
Bp1b   p1b_src   0 v={h} - v(p1_src)
Bp1lb  p1lb_src  0 v={h} - v(p1l_src)
Bp2b   p2b_src   0 v={h} - v(p2_src)
Bp2ab  p2ab_src  0 v={h} - v(p2a_src)
Bp2sb  p2sb_src  0 v={h} - v(p2s_src)
Rpre   pre_src   pre    100
Rpreb  preb_src  preb   100
Rse    se_src    se     100
Rseb   seb_src   seb    100
Rug    ug_src    ug     100
Rugb   ugb_src   ugb    100
Rconv  conv_src  conv   100
Rconvb convb_src convb  100
Rsl    sl_src    sl     100
Rslb   slb_src   slb    100
Rp1    p1_src    p1     100
Rp1b   p1b_src   p1b    100
Rp1l   p1l_src   p1l    100
Rp1lb  p1lb_src  p1lb   100
Rp2    p2_src    p2     100
Rp2b   p2b_src   p2b    100
Rp2a   p2a_src   p2a    100
Rp2ab  p2ab_src  p2ab   100
Rp2s   p2s_src   p2s    100
Rp2sb  p2sb_src  p2sb   100

* ----------------------------------------------------------------------------
* Integrator and divider
* ----------------------------------------------------------------------------
Xbias   ibias pbias avdd avss bias
Xcore   ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm ibias pbias avdd avss core
Xintsw  ginp ginn sump sumn zp zn outp outn vcm pre preb se seb ug ugb conv convb avdd avss intsw
Xrefsw  vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+       p1l p1lb avdd avss refsw

.csparam t1={t1}
.csparam period={period}
.csparam half={half}
.csparam t_end={t_end}

.control
set num_threads=1
save outp outn x1p x1n x2p x2n vcm
tran 1n $&t_end 0 20n
let vout = v(outp) - v(outn)
let x1 = v(x1p) - v(x1n)

* Output levels at the end of each Phi1, 10 ns before the next edge
let t_read = t1 - 10n
meas tran level0 find vout at=$&t_read
let t_read = t1 + period - 10n
meas tran level1 find vout at=$&t_read
let t_read = t1 + 2 * period - 10n
meas tran level2 find vout at=$&t_read
let t_read = t1 + 3 * period - 10n
meas tran level3 find vout at=$&t_read
let t_read = t1 + 4 * period - 10n
meas tran level4 find vout at=$&t_read
let t_read = t1 + 5 * period - 10n
meas tran level5 find vout at=$&t_read
let t_read = t1 + 6 * period - 10n
meas tran level6 find vout at=$&t_read
let t_read = t1 + 7 * period - 10n
meas tran level7 find vout at=$&t_read
let t_read = t1 + 8 * period - 10n
meas tran level8 find vout at=$&t_read
let t_read = t1 + 9 * period - 10n
meas tran level9 find vout at=$&t_read

* First share, per side, with the switches still closed
let t_read = t1 - 10n
meas tran x1p_before find v(x1p) at=$&t_read
meas tran x1n_before find v(x1n) at=$&t_read
meas tran x1_before find x1 at=$&t_read
let t_read = t1 + half - 10n
meas tran x2p_share find v(x2p) at=$&t_read
meas tran x2n_share find v(x2n) at=$&t_read
meas tran x1_share find x1 at=$&t_read
meas tran vcm_share find v(vcm) at=$&t_read
let t_read = t1 + period - 10n
meas tran x1_held find x1 at=$&t_read

* Steps as positive magnitudes. Three steps of one polarity from one C1
* charge, each A r^k + E, give r free of E, and then A. The two polarities'
* A give the polarity gain, which a conversion turns into a different
* offset at each decision.
let m2 = level2 - level1
let m3 = level3 - level2
let m4 = level4 - level3
let m7 = level6 - level7
let m8 = level7 - level8
let m9 = level8 - level9
let ratio_add = (m3 - m4) / (m2 - m3)
let ratio_sub = (m8 - m9) / (m7 - m8)
let gain_add = (m2 - m3) / (ratio_add^2 - ratio_add^3)
let gain_sub = (m7 - m8) / (ratio_sub^2 - ratio_sub^3)
let halving_add_pct = 100 * (2 * ratio_add - 1)
let halving_sub_pct = 100 * (2 * ratio_sub - 1)
let halving_error_pct = 100 * (ratio_add + ratio_sub - 1)
let polarity_gain_pct = 100 * (gain_sub / gain_add - 1)
let share_p_pct = 100 * (2 * (x2p_share - vcm_share) / (x1p_before - vcm_share) - 1)
let share_n_pct = 100 * (2 * (x2n_share - vcm_share) / (x1n_before - vcm_share) - 1)
let share_pct = 100 * (2 * (x2p_share - x2n_share) / x1_before - 1)
let hold_pct = 100 * (x1_held / x1_share - 1)
print halving_error_pct halving_add_pct halving_sub_pct polarity_gain_pct
print share_pct share_p_pct share_n_pct hold_pct
print level0 level1 level4 level6 level9
.endc
.end
