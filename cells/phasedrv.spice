* ----------------------------------------------------------------------------
* phasedrv.spice   non-overlapping switch phase driver
* ----------------------------------------------------------------------------
.subckt phasedrv c_pre c_s c_az c_ug c_conv c_p1 c_p2 c_p2a c_p2s c_strb pre preb se seb sl slb az azb ug ugb conv convb p1 p1b p2 p2b p2a p2ab p2s p2sb strb dvdd dvss

* pre delay line
XM1 pre_ramp1 c_pre dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM2 pre_ramp1 c_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC1 pre_ramp1 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM3 pre_tap1 pre_ramp1 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM4 pre_tap1 pre_ramp1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM5 pre_ramp2 pre_tap1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM6 pre_ramp2 pre_tap1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC2 pre_ramp2 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM7 pre_tap2 pre_ramp2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM8 pre_tap2 pre_ramp2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold

* az delay line
XM9 az_ramp1 c_az dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM10 az_ramp1 c_az dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC3 az_ramp1 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM11 az_tap1 az_ramp1 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM12 az_tap1 az_ramp1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM13 az_ramp2 az_tap1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM14 az_ramp2 az_tap1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC4 az_ramp2 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM15 az_tap2 az_ramp2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM16 az_tap2 az_ramp2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold

* ug delay line
XM17 ug_ramp1 c_ug dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM18 ug_ramp1 c_ug dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC5 ug_ramp1 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM19 ug_tap1 ug_ramp1 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM20 ug_tap1 ug_ramp1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM21 ug_ramp2 ug_tap1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM22 ug_ramp2 ug_tap1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC6 ug_ramp2 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM23 ug_tap2 ug_ramp2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM24 ug_tap2 ug_ramp2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold

* conv delay line
XM25 conv_ramp1 c_conv dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM26 conv_ramp1 c_conv dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC7 conv_ramp1 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM27 conv_tap1 conv_ramp1 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM28 conv_tap1 conv_ramp1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM29 conv_ramp2 conv_tap1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM30 conv_ramp2 conv_tap1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC8 conv_ramp2 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM31 conv_tap2 conv_ramp2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM32 conv_tap2 conv_ramp2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold

* p1 delay line
XM33 p1_ramp1 c_p1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM34 p1_ramp1 c_p1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC9 p1_ramp1 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM35 p1_tap1 p1_ramp1 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM36 p1_tap1 p1_ramp1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM37 p1_ramp2 p1_tap1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM38 p1_ramp2 p1_tap1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC10 p1_ramp2 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM39 p1_tap2 p1_ramp2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM40 p1_tap2 p1_ramp2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold

* p2 delay line
XM41 p2_ramp1 c_p2 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM42 p2_ramp1 c_p2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC11 p2_ramp1 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM43 p2_tap1 p2_ramp1 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM44 p2_tap1 p2_ramp1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM45 p2_ramp2 p2_tap1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM46 p2_ramp2 p2_tap1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC12 p2_ramp2 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM47 p2_tap2 p2_ramp2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM48 p2_tap2 p2_ramp2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold

* PhiS delay line
XM49 phis_ramp1 c_s dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM50 phis_ramp1 c_s dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC13 phis_ramp1 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM51 phis_tap1 phis_ramp1 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM52 phis_tap1 phis_ramp1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM53 phis_ramp2 phis_tap1 dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM54 phis_ramp2 phis_tap1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC14 phis_ramp2 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM55 phis_tap2 phis_ramp2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM56 phis_tap2 phis_ramp2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold

* PhiS late fall
XM57 phis_invert c_s dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ inverts PhiS so its fall is timed by a long nMOS
XM58 phis_invert c_s dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ drives one long gate
XM59 phis_ramp3 phis_invert dvss dvss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long channel, sets D with the MIM
XM60 phis_ramp3 phis_invert dvdd dvdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ recharge near D, on no timed edge
XC15 phis_ramp3 dvss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1 $ about 100 fF delay load
XM61 phis_late_b phis_ramp3 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ restores the ramp
XM62 phis_late_b phis_ramp3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ wide at L=0.25 for a mid-rail threshold
XM63 phis_late phis_late_b dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ back to PhiS polarity
XM64 phis_late phis_late_b dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ back to PhiS polarity

* pre driver
XM65 pre_nand c_pre pre_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM66 pre_stack pre_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM67 pre_nand c_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM68 pre_nand pre_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM69 pre_pass dvdd pre_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM70 pre_pass dvss pre_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM71 pre pre_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM72 pre pre_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM73 pre_drive pre_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM74 pre_drive pre_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM75 preb pre_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM76 preb pre_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* se driver
XM77 se_nand c_s se_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM78 se_stack phis_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM79 se_nand c_s dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM80 se_nand phis_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM81 se_pass dvdd se_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM82 se_pass dvss se_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM83 se se_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM84 se se_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM85 se_drive se_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM86 se_drive se_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM87 seb se_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM88 seb se_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* sl driver
XM89 sl_nand phis_late sl_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM90 sl_stack phis_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM91 sl_nand phis_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM92 sl_nand phis_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM93 sl_pass dvdd sl_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM94 sl_pass dvss sl_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM95 sl sl_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ edge under 1 ns into 150 fF
XM96 sl sl_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1 $ sized to the nMOS so X and Xb cross together
XM97 sl_drive sl_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM98 sl_drive sl_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM99 slb sl_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ edge under 1 ns into 150 fF
XM100 slb sl_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1 $ sized to the nMOS so X and Xb cross together

* az driver
XM101 az_nand c_az az_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM102 az_stack az_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM103 az_nand c_az dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM104 az_nand az_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM105 az_pass dvdd az_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM106 az_pass dvss az_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM107 az az_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM108 az az_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM109 az_drive az_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM110 az_drive az_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM111 azb az_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM112 azb az_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* ug driver
XM113 ug_nand c_ug ug_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM114 ug_stack ug_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM115 ug_nand c_ug dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM116 ug_nand ug_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM117 ug_pass dvdd ug_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM118 ug_pass dvss ug_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM119 ug ug_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM120 ug ug_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM121 ug_drive ug_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM122 ug_drive ug_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM123 ugb ug_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM124 ugb ug_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* conv driver
XM125 conv_nand c_conv conv_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM126 conv_stack conv_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM127 conv_nand c_conv dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM128 conv_nand conv_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM129 conv_pass dvdd conv_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM130 conv_pass dvss conv_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM131 conv conv_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ edge under 1 ns into 150 fF
XM132 conv conv_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1 $ sized to the nMOS so X and Xb cross together
XM133 conv_drive conv_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM134 conv_drive conv_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM135 convb conv_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ edge under 1 ns into 150 fF
XM136 convb conv_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1 $ sized to the nMOS so X and Xb cross together

* p1 driver
XM137 p1_nand c_p1 p1_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM138 p1_stack p1_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM139 p1_nand c_p1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM140 p1_nand p1_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM141 p1_pass dvdd p1_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM142 p1_pass dvss p1_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM143 p1 p1_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM144 p1 p1_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM145 p1_drive p1_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM146 p1_drive p1_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM147 p1b p1_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM148 p1b p1_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* p2 driver
XM149 p2_nand c_p2 p2_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM150 p2_stack p2_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM151 p2_nand c_p2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM152 p2_nand p2_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM153 p2_pass dvdd p2_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM154 p2_pass dvss p2_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM155 p2 p2_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM156 p2 p2_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM157 p2_drive p2_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM158 p2_drive p2_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM159 p2b p2_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM160 p2b p2_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* p2a driver
XM161 p2a_nand c_p2a p2a_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM162 p2a_stack p2_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM163 p2a_nand c_p2a dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM164 p2a_nand p2_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM165 p2a_pass dvdd p2a_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM166 p2a_pass dvss p2a_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM167 p2a p2a_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM168 p2a p2a_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM169 p2a_drive p2a_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM170 p2a_drive p2a_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM171 p2ab p2a_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM172 p2ab p2a_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* p2s driver
XM173 p2s_nand c_p2s p2s_stack dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM174 p2s_stack p2_tap2 dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ series pair, doubled
XM175 p2s_nand c_p2s dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM176 p2s_nand p2_tap2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ L=0.25 keeps the leakage in picoamps
XM177 p2s_pass dvdd p2s_nand dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM178 p2s_pass dvss p2s_nand dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ always on, matches the complement pre-driver
XM179 p2s p2s_pass dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM180 p2s p2s_pass dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together
XM181 p2s_drive p2s_nand dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ complement pre-driver
XM182 p2s_drive p2s_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ complement pre-driver
XM183 p2sb p2s_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into 100 fF
XM184 p2sb p2s_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ sized to the nMOS so X and Xb cross together

* strobe buffer
XM185 strb_drive c_strb dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ input buffer
XM186 strb_drive c_strb dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ input buffer
XM187 strb strb_drive dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1 $ edge under 1 ns into the latch
XM188 strb strb_drive dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1 $ edge under 1 ns into the latch

.ends phasedrv
