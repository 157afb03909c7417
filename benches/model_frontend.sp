Front-end transient that sets the ratios and offsets of the converter model
* ----------------------------------------------------------------------------
* model_frontend.sp   front-end transient for the converter model
* ----------------------------------------------------------------------------
.param vin_a=0.4 edge=5n
.param t_s=7.5u t_in={t_s+3.75u} t_step={t_in+1.25u} t_b={t_step+22.5u}
.param t_end={t_b+t_s+1.25u}

* supplies through 1 ohm
Vavdd   avdd_src  0         {vdd}
Ravdd   avdd_src  avdd      1
Ravss   avss      0         1
Vdvdd   dvdd_src  0         {dvdd}
Rdvdd   dvdd_src  dvdd      1
Rdvss   dvss      0         1

* references through 100 ohm, 100 pF outside the IP
Vrefp   vrefp_src 0         1.3
Rrefp   vrefp_src vrefp     100
XCrefp  vrefp     0         sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vrefn   vrefn_src 0         0.5
Rrefn   vrefn_src vrefn     100
XCrefn  vrefn     0         sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vvcm    vcm_src   0         0.9
Rvcm    vcm_src   vcm       100
XCvcm   vcm       0         sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Ibias   avdd_src  ibias     1u
Rbias   avdd_src  ibias     10meg

* input through 1 kOhm a side, vin_a in frame A and zero in frame B
Vinp    vinp_src  0  pwl(0 {0.9+vin_a/2} {t_b} {0.9+vin_a/2} {t_b+edge} 0.9)
Rinp    vinp_src  vinp      1k
Vinn    vinn_src  0  pwl(0 {0.9-vin_a/2} {t_b} {0.9-vin_a/2} {t_b+edge} 0.9)
Rinn    vinn_src  vinn      1k

* gain x1
Vg2     gain2     0         0
Vg1     gain1     0         0
Vg0     gain0     0         0

* ----------------------------------------------------------------------------
* Controller phases
* ----------------------------------------------------------------------------
* Each frame is PhiS, then Phi_in, which frame B cuts to half a cycle, enough
* at gain x1. PhiS keeps the controller's three cycles, the preset in the
* first half: the offset that Coff stores depends on how far the common mode
* has settled by its end. Frame A adds the nine reference
* steps of a conversion of 0.4 V (code 768): two that subtract and seven that
* add, each a Phi1 that resets C2 and a Phi2 that shares C1 with C2. The phase
* driver makes the gaps and the early bottom-plate edge.
.param h={dvdd}
Vc_pre  c_pre_src  0 pwl(0 {h} 1.25u {h} {1.25u+edge} 0 {t_b} 0 {t_b+edge} {h} {t_b+1.25u} {h} {t_b+1.25u+edge} 0)
Vc_s    c_s_src    0 pwl(0 {h} {t_s} {h} {t_s+edge} 0 {t_b} 0 {t_b+edge} {h} {t_b+t_s} {h} {t_b+t_s+edge} 0)
Vc_az   c_az_src   0 pwl(0 {h} {t_s} {h} {t_s+edge} 0 {t_b} 0 {t_b+edge} {h} {t_b+t_s} {h} {t_b+t_s+edge} 0)
Vc_ug   c_ug_src   0 pwl(0 0 1.25u 0 {1.25u+edge} {h} {t_s} {h} {t_s+edge} 0
+                        {t_b+1.25u} 0 {t_b+1.25u+edge} {h} {t_b+t_s} {h} {t_b+t_s+edge} 0)
Vc_att  c_att_src  0 pwl(0 {h} {t_in} {h} {t_in+edge} 0 {t_b} 0 {t_b+edge} {h})
Vc_conv c_conv_src 0 pwl(0 0 {t_s} 0 {t_s+edge} {h} {t_b} {h} {t_b+edge} 0 {t_b+t_s} 0 {t_b+t_s+edge} {h})
Vc_p1   c_p1_src   0 pwl(0 {h} {t_s} {h} {t_s+edge} 0 {t_in} 0 {t_in+edge} {h} {t_step} {h} {t_step+edge} 0
+                        {t_step+1.25u} 0 {t_step+1.25u+edge} {h} {t_step+2.5u} {h} {t_step+2.5u+edge} 0
+                        {t_step+3.75u} 0 {t_step+3.75u+edge} {h} {t_step+5u} {h} {t_step+5u+edge} 0
+                        {t_step+6.25u} 0 {t_step+6.25u+edge} {h} {t_step+7.5u} {h} {t_step+7.5u+edge} 0
+                        {t_step+8.75u} 0 {t_step+8.75u+edge} {h} {t_step+10u} {h} {t_step+10u+edge} 0
+                        {t_step+11.25u} 0 {t_step+11.25u+edge} {h} {t_step+12.5u} {h} {t_step+12.5u+edge} 0
+                        {t_step+13.75u} 0 {t_step+13.75u+edge} {h} {t_step+15u} {h} {t_step+15u+edge} 0
+                        {t_step+16.25u} 0 {t_step+16.25u+edge} {h} {t_step+17.5u} {h} {t_step+17.5u+edge} 0
+                        {t_step+18.75u} 0 {t_step+18.75u+edge} {h} {t_step+20u} {h} {t_step+20u+edge} 0
+                        {t_step+21.25u} 0 {t_step+21.25u+edge} {h} {t_b+t_s} {h} {t_b+t_s+edge} 0)
Vc_p2   c_p2_src   0 pwl(0 0
+                        {t_step} 0 {t_step+0u+edge} {h} {t_step+1.25u} {h} {t_step+1.25u+edge} 0
+                        {t_step+2.5u} 0 {t_step+2.5u+edge} {h} {t_step+3.75u} {h} {t_step+3.75u+edge} 0
+                        {t_step+5u} 0 {t_step+5u+edge} {h} {t_step+6.25u} {h} {t_step+6.25u+edge} 0
+                        {t_step+7.5u} 0 {t_step+7.5u+edge} {h} {t_step+8.75u} {h} {t_step+8.75u+edge} 0
+                        {t_step+10u} 0 {t_step+10u+edge} {h} {t_step+11.25u} {h} {t_step+11.25u+edge} 0
+                        {t_step+12.5u} 0 {t_step+12.5u+edge} {h} {t_step+13.75u} {h} {t_step+13.75u+edge} 0
+                        {t_step+15u} 0 {t_step+15u+edge} {h} {t_step+16.25u} {h} {t_step+16.25u+edge} 0
+                        {t_step+17.5u} 0 {t_step+17.5u+edge} {h} {t_step+18.75u} {h} {t_step+18.75u+edge} 0
+                        {t_step+20u} 0 {t_step+20u+edge} {h} {t_step+21.25u} {h} {t_step+21.25u+edge} 0)
Vc_p2s  c_p2s_src  0 pwl(0 0
+                        {t_step} 0 {t_step+0u+edge} {h} {t_step+1.25u} {h} {t_step+1.25u+edge} 0
+                        {t_step+2.5u} 0 {t_step+2.5u+edge} {h} {t_step+3.75u} {h} {t_step+3.75u+edge} 0)
Vc_p2a  c_p2a_src  0 pwl(0 0
+                        {t_step+5u} 0 {t_step+5u+edge} {h} {t_step+6.25u} {h} {t_step+6.25u+edge} 0
+                        {t_step+7.5u} 0 {t_step+7.5u+edge} {h} {t_step+8.75u} {h} {t_step+8.75u+edge} 0
+                        {t_step+10u} 0 {t_step+10u+edge} {h} {t_step+11.25u} {h} {t_step+11.25u+edge} 0
+                        {t_step+12.5u} 0 {t_step+12.5u+edge} {h} {t_step+13.75u} {h} {t_step+13.75u+edge} 0
+                        {t_step+15u} 0 {t_step+15u+edge} {h} {t_step+16.25u} {h} {t_step+16.25u+edge} 0
+                        {t_step+17.5u} 0 {t_step+17.5u+edge} {h} {t_step+18.75u} {h} {t_step+18.75u+edge} 0
+                        {t_step+20u} 0 {t_step+20u+edge} {h} {t_step+21.25u} {h} {t_step+21.25u+edge} 0)
Vc_strb c_strb     0 0
Rc_pre  c_pre_src  c_pre    100
Rc_s    c_s_src    c_s      100
Rc_az   c_az_src   c_az     100
Rc_ug   c_ug_src   c_ug     100
Rc_att  c_att_src  c_att    100
Rc_conv c_conv_src c_conv   100
Rc_p1   c_p1_src   c_p1     100
Rc_p2   c_p2_src   c_p2     100
Rc_p2s  c_p2s_src  c_p2s    100
Rc_p2a  c_p2a_src  c_p2a    100

* ----------------------------------------------------------------------------
* Front end, as in the converter
* ----------------------------------------------------------------------------
Xbias     ibias pbias avdd avss bias
Xcore     ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm ibias pbias avdd avss core
Xsampler  vinp vinn vcm sumn sump sl slb conv convb att attb gain2 gain1 gain0 avdd avss sampler
Xrefsw    vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+         p1l p1lb avdd avss refsw
Xintsw    ginp ginn sump sumn zp zn outp outn vcm pre preb se seb ug ugb conv convb avdd avss intsw
Xpreamp   outp outn vcm az azb conv convb pre_p pre_n ibias pbias avdd avss preamp
Xlatch    pre_p pre_n strb comp avdd avss latch
XCcomp    comp avss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
Xphase    c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb
+         pre preb se seb sl slb az azb ug ugb att attb conv convb p1 p1b p2 p2b p2a p2ab p2s p2sb strb
+         p1l p1lb dvdd dvss phasedrv

* KLU solves this transient 1.6 times faster than the default solver, with
* the same codes; no .noise runs in this deck, which KLU would break.
.option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear klu
.csparam t_in={t_in}
.csparam t_step={t_step}
.csparam t_b={t_b}
.csparam t_end={t_end}

.control
set num_threads=1
save v(outp) v(outn) v(pre_p) v(pre_n)
* A 50 ns step ceiling moves the step levels by about 1 uV against 10 ns, far
* below the step fit's misfit, and takes a quarter less time.
tran 5n $&t_end 0 50n
let vout = v(outp) - v(outn)
let pre = v(pre_p) - v(pre_n)

* Each value is read 10 ns before the edge that ends its phase.
let t_a_end = t_in - 10n
let t_b_end = t_end - 10n

* input transfer, frames A and B
meas tran out_a find vout at=$&t_a_end
meas tran out_b find vout at=$&t_b_end
meas tran pre_b find pre at=$&t_b_end
print out_a out_b pre_b

* reference steps of frame A
* The output at the end of each Phi1, before step k and after step 9
let t_before1 = t_step - 10n
meas tran before1 find vout at=$&t_before1
let t_before2 = t_step + 2.5u - 10n
meas tran before2 find vout at=$&t_before2
let t_before3 = t_step + 5u - 10n
meas tran before3 find vout at=$&t_before3
let t_before4 = t_step + 7.5u - 10n
meas tran before4 find vout at=$&t_before4
let t_before5 = t_step + 10u - 10n
meas tran before5 find vout at=$&t_before5
let t_before6 = t_step + 12.5u - 10n
meas tran before6 find vout at=$&t_before6
let t_before7 = t_step + 15u - 10n
meas tran before7 find vout at=$&t_before7
let t_before8 = t_step + 17.5u - 10n
meas tran before8 find vout at=$&t_before8
let t_before9 = t_step + 20u - 10n
meas tran before9 find vout at=$&t_before9
let t_before10 = t_step + 22.5u - 10n
meas tran before10 find vout at=$&t_before10
print before1 before2 before3 before4 before5 before6 before7 before8 before9 before10
.endc
.end
