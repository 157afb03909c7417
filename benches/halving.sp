C1/C2 halving ratio of the reference divider with its switches
* ----------------------------------------------------------------------------
* halving.sp   halving ratio of C1 and C2 through one share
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

* phases with 1 ns edges through 100 ohm
* C1 takes the reference and C2 is reset for one cycle, then one share and
* one reset follow, as in the first two conversion steps.
.param t1={period} t2={1.5*period} t3={2*period} t4={2.5*period}
Vsl   sl_src   0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0)
Vslb  slb_src  0 pwl(0 0 {t1} 0 {t1+1n} {vdd})
Vp1   p1_src   0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {t3} 0 {t3+1n} {vdd})
Vp1b  p1b_src  0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t3} {vdd} {t3+1n} 0)
Vp2   p2_src   0 pwl(0 0 {t1+20n} 0 {t1+21n} {vdd} {t2} {vdd} {t2+1n} 0)
Vp2b  p2b_src  0 pwl(0 {vdd} {t1+20n} {vdd} {t1+21n} 0 {t2} 0 {t2+1n} {vdd})
Vp2a  p2a_src  0 pwl(0 0 {t1+20n} 0 {t1+21n} {vdd} {t2} {vdd} {t2+1n} 0)
Vp2ab p2ab_src 0 pwl(0 {vdd} {t1+20n} {vdd} {t1+21n} 0 {t2} 0 {t2+1n} {vdd})
Vp2s  p2s      0 0
Vp2sb p2sb     0 {vdd}
Rsl   sl_src   sl   100
Rslb  slb_src  slb  100
Rp1   p1_src   p1   100
Rp1b  p1b_src  p1b  100
Rp2   p2_src   p2   100
Rp2b  p2b_src  p2b  100
Rp2a  p2a_src  p2a  100
Rp2ab p2ab_src p2ab 100

* divider, in the drawn core
Xcore   ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm ibias pbias avdd avss core
Xrefsw  vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+       avdd avss refsw

.control
set num_threads=1
save x1p x1n x2p x2n
tran 1n 3.9u
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
meas tran x1_before find x1 at=2.515u
meas tran x2_shared find x2 at=3.7u
meas tran x1_shared find x1 at=3.7u
meas tran x1_held find x1 at=3.85u

* The share switch takes channel charge from X1 and X2 as it closes and
* gives it back as it opens, so the ratio that a conversion sees is X1's
* own decay over the whole share, read after the reference switch opens.
let halving_error_pct = 100 * (2 * x1_held / x1_before - 1)
let share_pct = 100 * (2 * x2_shared / x1_before - 1)
let share_left_mv = 1e3 * (x1_shared - x2_shared)
print halving_error_pct share_pct share_left_mv x1_before
.endc
.end
