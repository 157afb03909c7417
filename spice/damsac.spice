* ----------------------------------------------------------------------------
* damsac.spice   damsac converter IP, top level
* ----------------------------------------------------------------------------
.include ctrl.spice

.subckt damsac avdd avss dvdd dvss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ gain2 gain1 gain0 bits3 bits2 bits1 bits0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid

* ----------------------------------------------------------------------------
* Analog
* ----------------------------------------------------------------------------
Xbias     ibias pbias avdd avss bias
Xcore     ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm ibias pbias avdd avss core
* The inputs cross to the far summing nodes, since the integrator inverts.
Xsampler  vinp vinn vcm sumn sump sl slb conv convb att attb gain2 gain1 gain0 avdd avss sampler
Xrefsw    vrefp vrefn vcm x1p x1n x2p x2n y2p y2n sump sumn sl slb p1 p1b p2 p2b p2a p2ab p2s p2sb
+         p1l p1lb avdd avss refsw
Xintsw    ginp ginn sump sumn zp zn outp outn vcm pre preb se seb ug ugb conv convb avdd avss intsw
Xpreamp   outp outn vcm az azb conv convb pre_p pre_n ibias pbias avdd avss preamp
Xlatch    pre_p pre_n strb comp avdd avss latch

* ----------------------------------------------------------------------------
* Phases and control
* ----------------------------------------------------------------------------
Xphase    c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb
+         pre preb se seb sl slb az azb ug ugb att attb conv convb p1 p1b p2 p2b p2a p2ab p2s p2sb strb
+         p1l p1lb dvdd dvss phasedrv
Xctrl     clk rst_n comp bits3 bits2 bits1 bits0
+         c_pre c_s c_az c_ug c_att c_conv c_p1 c_p2 c_p2a c_p2s c_strb
+         code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd dvss damsac_ctrl
.ends damsac
