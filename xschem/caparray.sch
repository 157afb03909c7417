v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray: typed out by tools/spice2sch.py from cells/caparray.spice; edit the cell netlist, not this file} -200 -400 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=x1p}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=x1n}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=x2p}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=x2n}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=y2p}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=y2n}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=sump}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=sumn}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=zp}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=zn}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=ginp}
C {devices/iopin.sym} -200 140 0 0 {name=p12 lab=ginn}
C {devices/iopin.sym} -200 180 0 0 {name=p13 lab=vcm}
C {devices/iopin.sym} -200 220 0 0 {name=p14 lab=avss}
T {reference divider} 0 -120 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1p model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l_XC1p_0 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 100 30 0 0 {name=l_XC1p_1 sig_type=std_logic lab=vcm}
T {top plates on X1 and X2 alike, so their parasitics match} 160 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C1n model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l_XC1n_0 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l_XC1n_1 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=C2p model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l_XC2p_0 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 940 30 0 0 {name=l_XC2p_1 sig_type=std_logic lab=y2p}
T {bottom plate on the summing side, where its parasitic sees no swing} 1000 40 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 0 0 0 {name=C2n model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l_XC2n_0 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l_XC2n_1 sig_type=std_logic lab=y2n}
T {integrator} 0 140 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 260 0 0 {name=Cintp model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 230 0 0 {name=l_XCintp_0 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 100 290 0 0 {name=l_XCintp_1 sig_type=std_logic lab=zp}
T {top plate on the summing node, bottom plate driven by the OTA} 160 300 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 260 0 0 {name=Cintn model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l_XCintn_0 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 520 290 0 0 {name=l_XCintn_1 sig_type=std_logic lab=zn}
T {offset storage} 0 400 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 520 0 0 {name=Coffp model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 490 0 0 {name=l_XCoffp_0 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 100 550 0 0 {name=l_XCoffp_1 sig_type=std_logic lab=sump}
T {top plate on the OTA input keeps its parasitic off the summing node} 160 560 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 520 0 0 {name=Coffn model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=l_XCoffn_0 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 520 550 0 0 {name=l_XCoffn_1 sig_type=std_logic lab=sumn}
T {dummy ring} 0 660 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 780 0 0 {name=Cdummy0 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 750 0 0 {name=l_XCdummy0_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 100 810 0 0 {name=l_XCdummy0_1 sig_type=std_logic lab=avss}
T {ring of 16 around the 4 x 2 core, plates tied to avss} 160 820 0 0 0.2 0.2 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=Cdummy1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 0 {name=l_XCdummy1_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 810 0 0 {name=l_XCdummy1_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 780 0 0 {name=Cdummy2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 750 0 0 {name=l_XCdummy2_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 810 0 0 {name=l_XCdummy2_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 780 0 0 {name=Cdummy3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 750 0 0 {name=l_XCdummy3_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1360 810 0 0 {name=l_XCdummy3_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 780 0 0 {name=Cdummy4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l_XCdummy4_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1780 810 0 0 {name=l_XCdummy4_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 780 0 0 {name=Cdummy5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 750 0 0 {name=l_XCdummy5_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2200 810 0 0 {name=l_XCdummy5_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1040 0 0 {name=Cdummy6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l_XCdummy6_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l_XCdummy6_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1040 0 0 {name=Cdummy7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l_XCdummy7_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l_XCdummy7_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1040 0 0 {name=Cdummy8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1010 0 0 {name=l_XCdummy8_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 1070 0 0 {name=l_XCdummy8_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1040 0 0 {name=Cdummy9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l_XCdummy9_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1360 1070 0 0 {name=l_XCdummy9_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1040 0 0 {name=Cdummy10 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1010 0 0 {name=l_XCdummy10_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1780 1070 0 0 {name=l_XCdummy10_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1040 0 0 {name=Cdummy11 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1010 0 0 {name=l_XCdummy11_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2200 1070 0 0 {name=l_XCdummy11_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=Cdummy12 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l_XCdummy12_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l_XCdummy12_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1300 0 0 {name=Cdummy13 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l_XCdummy13_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l_XCdummy13_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1300 0 0 {name=Cdummy14 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1270 0 0 {name=l_XCdummy14_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 1330 0 0 {name=l_XCdummy14_1 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1300 0 0 {name=Cdummy15 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1270 0 0 {name=l_XCdummy15_0 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1360 1330 0 0 {name=l_XCdummy15_1 sig_type=std_logic lab=avss}
