* ----------------------------------------------------------------------------
* pins.inc   board drive of the damsac pins for conversion benches
* ----------------------------------------------------------------------------
* Parameters from the deck: vin (differential, V), gain (1 to 8), bits (6 to 12).

.param vcm_level=0.9 vref_level=0.8
.param gcode={gain-1}
.param g2={floor(gcode/4)} g1={floor(gcode/2)-2*floor(gcode/4)} g0={gcode-2*floor(gcode/2)}
.param n3={floor(bits/8)} n2={floor(bits/4)-2*floor(bits/8)} n1={floor(bits/2)-2*floor(bits/4)} n0={bits-2*floor(bits/2)}
.param lsb={1.6/1024/gain} lsb_n={1.6/pow(2,bits)/gain}

* supplies through 1 ohm
Vavdd   avdd_src 0 {vdd}
Ravdd   avdd_src avdd 1
Ravss   avss 0 1
Vdvdd   dvdd_src 0 {dvdd}
Rdvdd   dvdd_src dvdd 1
Rdvss   dvss 0 1

* references through 100 ohm, 100 pF decoupling outside the IP
Vrefp   vrefp_src 0 {vcm_level+vref_level/2}
Rrefp   vrefp_src vrefp 100
XCrefp  vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vrefn   vrefn_src 0 {vcm_level-vref_level/2}
Rrefn   vrefn_src vrefn 100
XCrefn  vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
Vvcm    vcm_src 0 {vcm_level}
Rvcm    vcm_src vcm 100
XCvcm   vcm 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1

* bias current, counted in the analog supply
Ibias   avdd_src ibias 1u
Rbias   avdd_src ibias 10meg

* static controls
Vg2     gain2 0 {g2*dvdd}
Vg1     gain1 0 {g1*dvdd}
Vg0     gain0 0 {g0*dvdd}
Vn3     bits3 0 {n3*dvdd}
Vn2     bits2 0 {n2*dvdd}
Vn1     bits1 0 {n1*dvdd}
Vn0     bits0 0 {n0*dvdd}

* clock and reset, 5 ns edges through 100 ohm
Vclk    clk_src 0 pulse(0 {dvdd} {clk_delay} 5n 5n 1.245u 2.5u)
Rclk    clk_src clk 100
Vrst    rst_src 0 pwl(0 0 {rst_release} 0 {rst_release+5n} {dvdd})
Rrst    rst_src rst_n 100

* converter
Xdut    avdd avss dvdd dvss vinp vinn vrefp vrefn vcm ibias clk rst_n
+       gain2 gain1 gain0 bits3 bits2 bits1 bits0
+       code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid damsac
