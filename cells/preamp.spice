* ----------------------------------------------------------------------------
* preamp.spice   two-stage comparator preamplifier with offset storage
* ----------------------------------------------------------------------------
.subckt preamp inp inn vcm az azb conv convb pre_p pre_n nbias pbias avdd avss

* first stage
XM1 mid_n gate_p tail1 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ lvt pair in weak inversion, keeps tail headroom at ss
XM2 mid_p gate_n tail1 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ matched to XM1
XM3 tail1 nbias avss avss sky130_fd_pr__nfet_01v8 L=2 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1 $ 1.2 uA tail
XM4 mid_n mid_n avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ small W/L lowers the az level, held gate stays below avdd at ff
XM5 mid_p mid_p avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ matched to XM4
XM6 mid_n pbias src1n_1 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ two stacked units give 0.47 uA, 78% of the branch
XM7 src1n_1 pbias avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ stacked unit, a single W=0.8 device mirrors 30% high
XM8 mid_p pbias src1p_1 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM6
XM9 src1p_1 pbias avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM7

* second stage
XM10 pre_n mid_p tail2 avss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ lvt pair, its offset is divided by the first stage gain
XM11 pre_p mid_n tail2 avss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM10
XM12 tail2 nbias tail2_1 avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ two stacked units give a 0.47 uA tail
XM13 tail2_1 nbias avss avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ stacked unit
XM14 pre_n pre_n avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ lvt diode sets the gain, pre_p and pre_n sit high for the latch
XM15 pre_p pre_p avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matched to XM14
XM16 pre_n pbias src2n_1 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ five stacked units give 0.19 uA, 78% of the branch
XM17 src2n_1 pbias src2n_2 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ stacked unit
XM18 src2n_2 pbias src2n_3 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ stacked unit
XM19 src2n_3 pbias src2n_4 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ stacked unit
XM20 src2n_4 pbias avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ stacked unit
XM21 pre_p pbias src2p_1 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM16
XM22 src2p_1 pbias src2p_2 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM17
XM23 src2p_2 pbias src2p_3 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM18
XM24 src2p_3 pbias src2p_4 avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM19
XM25 src2p_4 pbias avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matched to XM20

* input switches
XM26 plate_p conv inp avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ settles the plate in a few ns through 3 kOhm
XM27 plate_p convb inp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ conducts at the top of the 0.5 to 1.3 V range
XM28 plate_n conv inn avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matched to XM26
XM29 plate_n convb inn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matched to XM27

* vcm switches
XM30 plate_p az vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ same size as the input switches
XM31 plate_p azb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ same size as the input switches
XM32 plate_n az vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matched to XM30
XM33 plate_n azb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matched to XM31

* storage capacitors
XC1 gate_p plate_p sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1 $ 0.52 pF for kT/C, bottom plate on the driven side
XC2 gate_n plate_n sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1 $ matched to XC1

* offset storage switches
XM34 gate_p az hold_p avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum junction on the held gate
XM35 gate_p azb hold_p avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, leaks little when the gate swings up at ff
XM36 gate_n az hold_n avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ matched to XM34
XM37 gate_n azb hold_n avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ matched to XM35
XM38 hold_p az mid_n avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ outer half of the T switch
XM39 hold_p azb mid_n avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ its leakage from a saturated mid_n ends in hold_p
XM40 hold_n az mid_p avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ matched to XM38
XM41 hold_n azb mid_p avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ matched to XM39

* T switch ties
XM42 hold_p conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ holds hold_p at vcm while the gate floats
XM43 hold_p convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum lvt device
XM44 hold_n conv vcm avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ matched to XM42
XM45 hold_n convb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ matched to XM43

.ends preamp
