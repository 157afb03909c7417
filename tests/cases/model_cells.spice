* cells for the model bench's capacitor reader, typed out for the test
.subckt core ginp ginn outp outn sump sumn zp zn x1p x1n x2p x2n y2p y2n vcm nbias pbias avdd avss
X0 avss avss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X1 x1p vcm sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X2 x2p y2p sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.0
X3 sump zp sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 ginp sump sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
.ends
.subckt sampler vinp vinn vcm sump sumn sl slb conv convb att attb gain2 gain1 gain0 avdd avss
XCp[1] top1p bp1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCp[0] busp bp0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
.ends
.subckt preamp inp inn vcm az azb conv convb pre_p pre_n nbias pbias avdd avss
XC1 gate_p net1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XC2 gate_n net2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
.ends
