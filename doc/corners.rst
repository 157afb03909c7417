=========================
damsac runs outside CI
=========================

1. Purpose
==========

These runs close the corners beyond what CI simulates: each block's shortest bench at the crossings that the specification's ranges allow, a conversion with a deliberately unbalanced OTA input pair, the reference-switch settling at the crossings, long mismatch runs, and conversions at gains and resolutions that no row holds. Each result names the command that made it and the netlist it simulated. Run folders are under build/runs/ and are not committed.

The two crossings are not corners of the locked limits, so each run takes the nearest corner's process and temperature and sets the supply with --at:

- ff_1v62_70c (fast, hot, low supply): ``--corner ff_1v98_70c --at vdd=1.62 --at dvdd=1.62``
- ss_1v98_0c (slow, cold, high supply): ``--corner ss_1v62_0c --at vdd=1.98 --at dvdd=1.98``

Slow and cold is the ss_1v62_0c corner that every row already holds.

2. Block benches at the crossings
=================================

Each command was ``signoff sim signoff/damsac.toml BENCH`` with the crossing's options, for example ``signoff sim signoff/damsac.toml preamp_loop comparator phasedrv_check --corner ff_1v98_70c --at vdd=1.62 --at dvdd=1.62`` and ``signoff sim signoff/damsac.toml cmfb_loop --corner ff_1v98_70c --at vdd=1.62 --at dvdd=1.62 --at vdiff=0,0.8``. The preamplifier, latch, phase driver and CMFB benches simulate schematics; ota_loop, ota_sampling_loop and halving simulate the extracted core and bias cell (``signoff sim signoff/damsac.toml ota_loop ota_sampling_loop ...``, ``signoff sim signoff/damsac.toml halving --corner ff_1v98_70c --at vdd=1.62``; the halving bench has no dvdd). The table gives the figures that the rows and the plan's budgets hold.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench and figure
     - Limit
     - ff_1v62_70c
     - ss_1v98_0c
   * - preamp
     - preamp_loop phase_margin_deg
     - 45 deg or more
     - 93.2
     - 93.4
   * - preamp
     - preamp_loop preamp_gain
     - 10 V/V or more
     - 77.0
     - 67.8
   * - preamp
     - preamp_loop preamp_current_ua
     - 2 uA or less
     - 1.81
     - 1.91
   * - preamp
     - comparator preamp_tau_ns
     - 100 ns or less
     - 51.7
     - 39.5
   * - latch
     - comparator decision_ns (1 mV), decision_errors
     - 100 ns or less, 0
     - 15.7, 0
     - 15.4, 0
   * - latch
     - comparator pre_peak_v, pre_low_v
     - within avss - 0.2 and avdd + 0.2 V
     - 1.626, 1.119
     - 1.987, 1.217
   * - phasedrv
     - phasedrv_check gap_min_ns, gap_max_ns
     - 3 to 30 ns
     - 7.55, 16.14
     - 7.75, 16.40
   * - phasedrv
     - phasedrv_check gap_reset_short_ns, gap_short_share_ns
     - 3 to 30 ns
     - 8.15, 9.37
     - 8.27, 9.37
   * - phasedrv
     - phasedrv_check edge_max_ns
     - 2 ns or less
     - 0.77
     - 0.65
   * - cmfb
     - cmfb_loop phase_margin_deg at vdiff 0 and 0.8 V
     - 45 deg or more
     - 82.1, 82.7
     - 88.2, 87.4
   * - cmfb
     - cmfb_loop out_cm_v at vdiff 0 and 0.8 V
     - 
     - 0.899, 0.895
     - 0.895, 0.895
   * - cmfb
     - cmfb_loop cmfb_current_ua
     - 1 uA or less
     - 0.87
     - 0.79
   * - core (OTA)
     - ota_loop phase_margin_deg, gbw_hz
     - 55 deg or more
     - 76.2, 3.61 MHz
     - 88.5, 3.08 MHz
   * - core (OTA)
     - ota_sampling_loop phase_margin_deg
     - 45 deg or more
     - 52.9
     - 69.7
   * - core (caparray) and refsw
     - halving halving_error_pct at the rate-11 period of 0.59 us (no mismatch)
     - within 0.025% (halving_rate11 at the corners)
     - +0.031
     - +0.006


Every block works at both crossings but one. The halving bench's fitted error at ff_1v62_70c is +0.031% at the rate-11 period, over the 0.025% that halving_rate11 holds at the five corners, where it reads -0.007 to +0.015%. At periods of 1.2 and 2.5 us it reads +0.028 and +0.022%, so the switches do settle and the error is not their resistance. Its cause is not found yet, and the item stands in signoff/pending, to be read with the switched bias that builds rate 11. The refsw, phasedrv and halving rows above were run again on the design with the rate-11 reference switches and the Y2 short (``signoff sim signoff/damsac.toml phasedrv_check --corner ff_1v98_70c --at vdd=1.62 --at dvdd=1.62``, ``signoff sim signoff/damsac.toml halving --corner ff_1v98_70c --at vdd=1.62`` and the same at ss_1v62_0c with 1.98 V). The comparator rows were run again with the latch's stack-node capacitors (Section 5). The preamplifier, CMFB and OTA rows describe blocks that the cure left as they were.

3. Unbalanced OTA input pair
============================

tests/cases/ota_pair_unbalanced.patch widens XM1 of the OTA to W = 9.6 against XM2's 8, in a copy of the project. The OTA's input offset is then 7.9 mV, read as the difference of the OTA inputs at the operating point of the unity-gain loop bench (``ota_sampling_loop --schematic``, tt_1v80_27c). The copy converted with ``signoff sim signoff/damsac.toml convert --schematic --corner tt_1v80_27c --samples 0 --at vin=0,0.01 --at gain=1 --at bits=10``, beside the same run of the unpatched project:

.. list-table::
   :header-rows: 1

   * - vin
     - Residue before d1, matched pair
     - Code, matched pair
     - Residue before d1, unbalanced pair
     - Code, unbalanced pair
   * - 0 V
     - 0.000 mV
     - 512 (+0.5 LSB)
     - -0.030 mV
     - 511 (-0.5 LSB)
   * - +10 mV
     - 9.998 mV
     - 518 (+0.1 LSB)
     - 9.968 mV
     - 518 (+0.1 LSB)

Coff and the reset of Cint with both plates at vcm cancel all but 30 uV of the 7.9 mV offset, 0.02 LSB. The code at 0 V moves only because 0 V lies on the edge between codes 511 and 512.

4. Reference-switch settling at the crossings
=============================================

The convert bench prints share_left_mv, the difference left between X1+ and X2+ at the strobe that ends the first Phi2, where the MSB share moves X1+ from 1.3 V and X2+ from 0.9 V to 1.1 V, and the largest share of the conversion. Both crossings were converted at the two end points with ``signoff sim signoff/damsac.toml convert --corner ff_1v98_70c --at vdd=1.62 --at dvdd=1.62 --samples 0 --at vin=0.75,-0.7 --at gain=1 --at bits=10`` (and the ss_1v98_0c options), on the extracted core:

.. list-table::
   :header-rows: 1

   * - Crossing
     - vin
     - share_left_mv
     - Code, error
     - Phi-in transfer error (% of full scale)
     - pre_peak_v
   * - ff_1v62_70c
     - +0.75 V
     - 0.00002
     - 990, -1.5 LSB
     - -0.088
     - 1.624
   * - ff_1v62_70c
     - -0.70 V
     - 0.0005
     - 65, +1.5 LSB
     - +0.081
     - 1.624
   * - ss_1v98_0c
     - +0.75 V
     - 0.0026
     - 991, -0.5 LSB
     - -0.065
     - 1.983
   * - ss_1v98_0c
     - -0.70 V
     - 0.0011
     - 64, +0.5 LSB
     - +0.056
     - 1.983

These conversions were run again on the design with the rate-11 reference switches and the Y2 short. The share settles to a few microvolts at both crossings. At ff_1v62_70c both ends of the range now come out one code nearer mid-scale than before the cure (991 and 63), within the 6 LSB of codes_corners, with the same transfer error. The converter's gain there is thus about 0.2% low, and its cause is read with the item of Section 2.

5. Mismatch runs
================

Offset. Thirty fixed seeds at tt_1v80_27c, vin = 0, on the extracted core: ``signoff sim signoff/damsac.toml convert --corner tt_1v80_27c --samples 30 --at vin=0 --at gain=1 --at bits=10``. The codes were 510 (2 seeds), 511 (11), 512 (16) and 513 (1): errors of -1.5 to +1.5 LSB against the code centre, mean +0.03 LSB and sigma 0.67 LSB. The residue before the first decision, the integrator's own offset after cancellation, had a mean of +0.003 mV and a sigma of 0.30 mV (0.19 LSB). The residual offset is therefore a fraction of an LSB, and the spread of the codes is mostly the comparator's.

Halving error. runs/mismatch.toml runs the halving bench (the core's C1 and C2 with the refsw switches, one charge, one reset and one share) at thirty fixed seeds at tt_1v80_27c: ``signoff sim runs/mismatch.toml halving --corner tt_1v80_27c --samples 30`` on the extracted core and bias, and the same with ``--schematic``. The halving error is 2 (C1 + Cx1)/(C1 + Cx1 + C2 + Cx2) - 1, read from the share's voltages.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Mean
     - Sigma
     - Range
   * - schematic
     - -0.013%
     - 0.0105%
     - -0.045 to +0.005%
   * - extracted core
     - -0.015%
     - 0.0144%
     - -0.043 to +0.010%

A halving error of 0.1% gives about one LSB of DNL at the MSB, so these are 0.15 to 0.45 LSB at the worst seed. The sigma is far below the 0.18% expected for single 1 pF units: the kit's mismatch model for cap_mim_m3_1 spreads a 22.2 um unit much less than that estimate assumed. The mean of about -0.015% is systematic, the same with and without layout, and sits inside the plan's 0.02% for C2/C1 (Cx1 - Cx2 is 0.00 fF on the extracted core). The model bench reads the ratio from the steps of a conversion instead, with the switches' charge fitted apart, and finds -0.045 to -0.061% at the nominal corners (doc/model.rst).

Those readings were taken before two changes. First, the halving bench read X1 before the reference switch opened and X2 with the share switch closed, so its -0.015% was the reference switch's opening charge less the charge that the share switch draws as it closes and returns as it opens ("damsac design failures", entry 43). It now reads X1 after each switch has opened. Second, the -0.045 to -0.061% of the model was 0.715 fF of coupling between each C2 bottom plate and the Cint unit beside it, cut by grounded metal3 in the array's column gaps (entry 42). On the shielded core, thirty fixed seeds at tt_1v80_27c gave the figures below. benches/halving_loop.sp closes the loop through the OTA and Cint with the polarity cross in place.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Mean
     - Sigma
   * - ``signoff sim runs/mismatch.toml halving halving_loop --corner tt_1v80_27c --samples 30``
     - halving_loop halving error
     - -0.0032%
     - 0.0127%
   * - the same run
     - halving_loop polarity gain
     - +0.0154%
     - 0.0226%
   * - the same run
     - halving bench decay of C1
     - +0.0079%
     - 0.0121%
   * - the model bench of runs/sndr.toml with thirty samples at tt_1v80_27c
     - model halving error
     - -0.0023%
     - 0.0192%

The shield moved the model's halving error of every seed by +0.0472% with a spread of 0.0003%, so it removed the systematic part and left the random part as it was. A sigma of 0.019% is 0.8 LSB of DNL at the MSB at 12 bits. "Model SNDR yield" (``make yield``) gives the halving error at every corner over thirty samples.

On the design with the rate-11 reference switches the halving bench makes three shares in a row and fits the ratio and a fixed charge over them ("damsac design failures", entry 50). Thirty seeds at tt_1v80_27c (``signoff sim runs/mismatch.toml halving halving_loop --corner tt_1v80_27c --samples 30``, extracted core) give a fitted halving error of -0.013 to +0.026% (sigma 0.0088%), a closed-loop halving error of -0.027 to +0.012% (sigma 0.0089%) and a polarity gain of -0.022 to +0.066% (sigma 0.024%). The closed-loop bench reads x1p at 1.3013 to 1.3015 V and x1n at 0.49945 to 0.49947 V after the reference switch opens (entry 55).

Step charge. The model's fitted step charges over thirty samples, before and after the cure of the polarity step charge, with ``signoff sim runs/yield.toml model --corner C --samples 30 --seed S`` (model, from block simulations of the extracted core). "Before" is the design without the rate-11 switches and the Y2 short, with the model bench's PhiS already made the controller's (entry 49), and "before, old bench" the same design with the 2 us PhiS.

.. list-table::
   :header-rows: 1

   * - Draw
     - Design
     - Subtracting step sigma (mV)
     - Adding step sigma (mV)
     - 10-bit SNDR (dB)
     - 12-bit SNDR (dB)
   * - ss_1v62_0c, seed 23
     - before, old bench
     - 0.137
     - 0.053
     - 56.11 to 58.25
     - 56.86 to 60.57
   * - ss_1v62_0c, seed 23
     - before
     - 0.055
     - 0.053
     - 57.40 (lowest)
     - 58.94 (lowest)
   * - ss_1v62_0c, seed 23
     - after
     - 0.052
     - 0.029
     - 57.55 to 58.37
     - 59.37 to 60.66
   * - tt_1v80_27c, seed 23
     - before
     - 0.070
     - 0.067
     - 56.96 (lowest)
     - 58.14 (lowest)
   * - tt_1v80_27c, seed 23
     - after
     - 0.064
     - 0.036
     - 57.45 to 58.11
     - 59.23 to 60.15
   * - every corner, seed 11 (``make yield``)
     - after
     - 0.057 to 0.079
     - 0.042 to 0.063
     - 56.80 to 58.38
     - 58.40 to 60.63

The wider spread at ss_1v62_0c that design review finding 33 reported was the old bench's. Over the seed-11 draw the difference between the polarities has a sigma of 0.081 to 0.119 mV, and the rows subtract_charge, add_charge and polarity_charge stay unmet ("Step charge", attempt 3).

Twelve bits under mismatch. Thirty fixed seeds at the corner and input of the worst 12-bit code, on the extracted core: ``signoff sim signoff/damsac.toml convert --corner ff_1v98_0c --samples 30 --at vin=0.75 --at gain=1 --at bits=12``. On the design with the step-charge cure the codes were 3959 to 3966, errors of -8.5 to -1.5 LSB at 12 bits (sigma 1.62 LSB), inside the 12 LSB of codes12_corners. Before the cure they were 3964 to 3971 (-3.5 to +3.5 LSB, sigma 1.97 LSB). The shift of about 5 LSB is the gain that the wider reference switch takes away ("damsac design failures", entry 55). The residue before the first decision, the integrator's offset after cancellation, had a sigma of 0.42 mV (1.1 LSB at 12 bits); the rest of the spread is the comparator's offset.

The comparator bench was run again over thirty seeds at every corner on the latch with its stack-node capacitors, with the whole comparator now judged after offset storage: ``signoff sim runs/comparator.toml comparator --corner C --samples 30 --seed 7`` (schematic; samples 70001 to 70030).

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest node above avdd (V)
     - Lowest node below avss (V)
     - Lowest stack node (V)
     - Wrong decisions
     - Residual offset (mV)
   * - tt_1v80_27c
     - +0.084
     - -0.158 (net3)
     - -0.072
     - 0 to 2
     - -0.94 to +1.44
   * - ss_1v62_0c
     - +0.069
     - -0.106 (net2)
     - -0.080
     - 0 to 2
     - -0.94 to +1.56
   * - ss_1v62_70c
     - +0.071
     - -0.144 (net3)
     - -0.064
     - 0 to 2
     - -0.94 to +1.44
   * - ff_1v98_0c
     - +0.094
     - -0.162 (net3)
     - -0.073
     - 0 to 2
     - -0.94 to +1.31
   * - ff_1v98_70c
     - +0.094
     - -0.109 (net3)
     - -0.102
     - 0 to 2
     - -0.81 to +1.31

Every node stays within 0.2 V of the rails at every seed, and the NAND stack nodes, which reached -0.190 V at ss_1v62_0c before their capacitors, stay above -0.102 V ("damsac design failures", entry 56). The residual offset is read by a six-step search after offset storage, in steps of 2 mV down to 0.0625 mV. Seeds 70007, 70028 and 70029 keep 1.19 to 1.56 mV and decide +1 mV wrong twice at every corner (entry 57). At ff_1v98_0c, where the rails are 1.98 V apart, the nodes that leave them put up to 2.14 V across the preamplifier pair's M2 and M5 (drain to well), 2.07 V across the strobe inverter's devices and 2.04 V across M18 at seed 70001. Both stay in signoff/pending.

Conversions near a decision threshold on the cured design, every node read. Two conversions at inputs of their own, on the extracted core, with ``signoff sim signoff/damsac.toml convert --corner C --samples 0 --at vin=V --at gain=1 --at bits=N``, each run again without its save list so that all 1,822 nodes were written: at ff_1v98_70c, 10 bits and vin = +293.828 mV, 0.05 LSB above the edge of code 700, the code is 699, one code low, as the gain that the wider reference switch takes away predicts (entry 55); at tt_1v80_27c, 12 bits and vin = +123.4875 mV the code is 2363 (-0.63 LSB), one code below the ideal 2364, which the input lies 0.13 LSB above. Leaving out the controller's bridge nodes (pa_*), which are not circuit nodes, the highest node is xlatch.strobe_b, 0.095 V above avdd at ff_1v98_70c, and the lowest is the stack node net2 of the phase driver's new delay gate (xphase.xg1), 0.180 V below avss at tt_1v80_27c and 0.171 V at ff_1v98_70c, 20 mV inside the 0.2 V. The refsw nodes stay within 2 mV of the rails. The phase-driver bench alone, run again without its save list at every corner, puts that node at -0.111 to -0.154 V. At ff_1v98_70c the delay gate's node puts about 2.15 V across its devices, which joins the item on device voltages in signoff/pending.

6. Other gains and resolutions
==============================

No row holds gains x3, x5, x6 or x7, or 6 and 8 bits. Each was converted once at tt_1v80_27c on the schematic, at an input near a decision threshold (for the gains, a residue of -6 to -10 mV after the first reference step), with ``signoff sim signoff/damsac.toml convert --schematic --corner tt_1v80_27c --samples 0 --at vin=V --at gain=G --at bits=N``:

.. list-table::
   :header-rows: 1

   * - Gain
     - Bits
     - vin
     - Code (MSB-aligned)
     - Error
   * - x3
     - 10
     - +131.33 mV
     - 764
     - +0.35 LSB
   * - x5
     - 10
     - +78.0 mV
     - 761
     - -0.10 LSB
   * - x6
     - 10
     - +65.333 mV
     - 762
     - -0.38 LSB
   * - x7
     - 10
     - +55.714 mV
     - 761
     - -0.10 LSB
   * - x1
     - 6
     - +24.8 mV
     - 512 (6-bit code 32)
     - -0.49 LSB of 6 bits
   * - x1
     - 8
     - +187.4 mV
     - 628 (8-bit code 157)
     - -0.48 LSB of 8 bits

The first landing's conversion at x5 had come out 7.9 LSB low, and the specification's example, ``make convert VIN=-0.035 GAIN=8 BITS=10 CORNER=ss_1v62_70c``, 319 against 332.3; on the extracted core it now gives 332 (-0.30 LSB). One conversion at x5 with the waveforms saved was read whole: at the start of cycle 5 the attach switches open with both the summing nodes and the Cvar buses at 0.8996 V, the buses stay there through every later step, and no node of the converter leaves the rails by more than 0.2 V except the latch and preamplifier nodes that design review finding 13 names, which the new latch has since cured (pre_p and pre_n at most 1.81 V at tt_1v80_27c).

Eleven and twelve bits near a decision threshold. Two conversions at inputs chosen 0.05 and 0.1 mV above a code edge, on the extracted core, with ``signoff sim signoff/damsac.toml convert --corner C --samples 0 --at vin=V --at gain=1 --at bits=N``: at 11 bits, tt_1v80_27c and vin = -156.15 mV the code is 1648 (11-bit code 824, code[0] = 0), +0.37 LSB, the ideal code; at 12 bits, ff_1v98_70c and vin = +123.4875 mV the code is 2363, -0.63 LSB, one code below the ideal 2364, which the input lies 0.13 LSB above (the fast corners read one code low at +0.75 V too). Each deck was run again without its save list, so that every node of the converter was written, and the extremes of all 1,723 nodes were read: the highest node is xlatch.strobe_b, 0.095 V above avdd at ff_1v98_70c and 0.086 V at tt_1v80_27c, and the lowest are the phase driver's output stages and the latch's stack nodes, 0.145 V below avss at ff_1v98_70c and 0.126 V at tt_1v80_27c. No node leaves the rails by 0.2 V.

7. make corners
===============

``make corners`` (tools/corners.py) ran the five inputs of codes_corners at the five corners at 10 and at 12 bits, the ten fixed-seed samples of offset_mismatch at tt_1v80_27c and the phase-driver check at the five corners, one ``signoff sim`` each, on the extracted core. It was run on the design with the step-charge cure and the latch's stack-node capacitors (``python3 tools/corners.py --jobs 4``, alongside other runs, so its time is no measure). The earlier records of this section described the design before the repairs of design review findings 19 to 22 and 26 and are replaced. Its table:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - codes_corners inputs at 10 bits, 25 conversions
     - -1.50 to +1.50 LSB (worst ff_1v98_70c, 65 at -0.7 V and 990 at +0.75 V); the slow corners and tt_1v80_27c give 64, 287, 518, 768 and 991, as before; limit 6 LSB
   * - the same inputs at 12 bits, 25 conversions
     - -5.50 to +4.50 LSB (worst ff_1v98_70c, 3962 at +0.75 V and 260 at -0.7 V); tt_1v80_27c gives 258, 1150, 2073, 3072 and 3964 (-3.50 LSB at +0.75 V); limit 12 LSB
   * - offset_mismatch, 10 samples at 0 V
     - codes 510 to 513, -1.5 to +1.5 LSB, mean -0.10 LSB, sigma 0.80 LSB; limit 5 LSB
   * - phase-driver gaps
     - 7.47 to 15.94 ns at tt_1v80_27c, 12.02 to 25.51 ns at ss_1v62_0c, 13.24 to 28.03 ns at ss_1v62_70c, 4.39 to 9.62 ns at ff_1v98_0c, 5.64 to 12.04 ns at ff_1v98_70c; edges 1.02 ns at most; limits 3 to 30 ns and 2 ns

The 12-bit end codes lie 6 LSB apart from their ideal span at tt_1v80_27c and 10 LSB at ff_1v98_70c, where they lay about 1 LSB apart before, since the wider reference switch lowers the converter's gain, by about 0.13% at tt_1v80_27c and 0.24% at ff_1v98_70c ("damsac design failures", entry 55). Every figure is within its row.
