* ----------------------------------------------------------------------------
* caparray.spice   matched C1, C2, Cint and Coff units with dummies
* ----------------------------------------------------------------------------
.subckt caparray x1p x1n x2p x2n y2p y2n sump sumn zp zn ginp ginn vcm avss

* reference divider
XC1p x1p vcm sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1 $ top plates on X1 and X2 alike, so their parasitics match
XC1n x1n vcm sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XC2p x2p y2p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1 $ bottom plate on the summing side, where its parasitic sees no swing
XC2n x2n y2n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* integrator
XCintp sump zp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1 $ top plate on the summing node, bottom plate driven by the OTA
XCintn sumn zn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* offset storage
XCoffp ginp sump sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1 $ top plate on the OTA input keeps its parasitic off the summing node
XCoffn ginn sumn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* dummy ring
XCdummy0 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1 $ ring of 16 around the 4 x 2 core, plates tied to avss
XCdummy1 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy2 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy3 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy4 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy5 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy6 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy7 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy8 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy9 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy10 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy11 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy12 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy13 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy14 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCdummy15 avss avss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.ends caparray
