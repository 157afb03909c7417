=============================
damsac design review findings
=============================

1. Review of the plan
=====================

Each case below was worked through the plan before design started and broke it. The table gives the failing case, its severity, the fix that was folded into the design, and the run or test that covers it now. Every covering run is part of CI unless the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At +0.75 V over corners the error split (offset 3, gain 1.44, integral 1, droop 0.5 and quantization 0.5 LSB) came to 6.44 LSB, and four of the five inputs sat on code edges.
     - high
     - The split was redone with quantization counted: offset 2.5 LSB, gain 0.2%, integral 1, droop 0.5 and quantization 0.5 LSB (5.46 LSB). The inner inputs moved to code centres at -0.3508 and +0.4008 V.
     - Rows codes_typ and codes_corners, whose five inputs include the two moved ones (convert bench).
   * - 2
     - With an OTA offset of 1.5 mV at +10 mV input the preamplifier stored the OTA's unity-gain output as its zero while Coff removed the offset from the integrator, giving code 517 against 517.9.
     - medium
     - The preamplifier's storage capacitors see vcm on their outer plates during az, and Cint is reset with both plates at vcm. The preamplifier has a vcm port.
     - Row offset_mismatch (ten fixed-seed samples of the convert bench). A conversion with the OTA's input pair deliberately unbalanced (7.9 mV of offset) left 30 uV at the summing node, 0.02 LSB ("damsac runs outside CI", section 3).
   * - 3
     - A preamplifier with plain pMOS diode loads needs about 0.6 V of overdrive on a device of 1 V threshold. At ss_1v62_0c the pair is off or the gain is 1 to 3, so the latch offset reaches the input nearly whole.
     - high
     - Each load is a pfet_01v8_lvt diode beside a pMOS current source that carries most of the branch, with a second stage where one stage gives under 10 V/V. The latch input pair is 4 um^2 or more.
     - The preamp_loop bench prints preamp_gain at every corner beside the loop's phase margin (row preamp_pm).
   * - 4
     - In the first Phi2 at ss_1v62_0c, X1 and X2 meet at 1.1 V through a transmission gate whose devices both sit below threshold, so the MSB share does not finish in 1.25 us.
     - high
     - Every switch on a node between 0.5 and 1.3 V uses nfet_01v8_lvt and pfet_01v8_lvt.
     - Row codes_corners at ss_1v62_0c (convert bench). The convert bench prints the share left between X1 and X2 at the end of the first Phi2 at every corner (at most 7.6 uV in the CI run), and the same runs at the crossings are in "damsac runs outside CI", section 4.
   * - 5
     - Noise at 70 C left out the Cint reset, the Coff sample, the C1 sample, the C1/C2 shares and the comparator's storage capacitors, so the stretch SNDR of 59 dB was out of reach.
     - high
     - Every sampling event goes into the model with its weight, the storage capacitors are 0.5 pF or more, and the halving error is held to 0.05%.
     - The model (model/damsac_model.py) draws every sampling event with its weight (doc/model.rst, Section 2), and tests/test_model.py checks it against an ideal quantiser and the closed-form DNL of a known halving error. sndr_model and sndr_stretch run in CI at every corner with five mismatch samples each (figures in the README). The halving error read by the model bench is -0.03 to -0.08%, a little over the 0.05% of the fix at the ff corners, and the stretch row stays missed. The storage capacitors are 0.52 pF in the preamplifier schematic.
   * - 6
     - After a supply ramp at ss_1v62_0c the OTA in unity gain starts with inputs and outputs at 0 V, its input pair and output devices are off, and the kick through Coff cannot lift it, so no conversion works.
     - high
     - A preset holds the OTA inputs at vcm and shorts its two outputs together during reset and the first half cycle of PhiS, before the unity-gain switch closes. Tying the outputs to vcm as first planned broke the common-mode loop and let the OTA fall to 0 V once released (damsac design failures, entry 6).
     - Row startup (startup bench from 0 V with uic, followed by the first valid conversion).
   * - 7
     - At +0.75 V and ss_1v62_0c the outputs sit at 1.275 and 0.525 V, far outside a weak-inversion pair's linear range, so the common-mode loop gain collapses and the common mode drifts beyond the swing margin.
     - medium
     - The CMFB pairs are source-degenerated with kit poly resistors and are linear over +-0.4 V a side.
     - Row cmfb_pm at vdiff = 0 and 0.8 V (cmfb_loop bench), and codes_corners at +0.75 V.
   * - 8
     - Reset ended at 5 us with avdd at 0.81 V, below every Liberty corner of the controller, Coff, the preamplifier zero and C1 were stored before the OTA had settled, and valid still rose.
     - medium
     - rst_n is held low until 30 us after the ramp starts, and valid stays low for the first frame after reset.
     - The startup bench fails its figure unless valid stays low in the first frame and the first valid code is within 6 LSB. The controller bench (row ctrl_bench) checks that valid stays low in the first frame after every reset, mid-frame resets included.
   * - 9
     - CI would need 255 to 485 CPU minutes, 32 to 61 minutes on 8 cores, over the 30 minute aim.
     - medium
     - Conversion benches start from the operating point and run one frame, reltol is set in each deck, and planted faults aim at short rows.
     - The CPU time of one conversion and of the whole CI run, recorded in the README.
   * - 10
     - The PhiS unity-gain loop crosses over about 1.7 times higher than the Phi2 loop and had no bench, while the GBW target asked for 91% of the weak-inversion gm/Id ceiling.
     - medium
     - GBW is held to 2.2 MHz or more at ss_1v62_70c and 5 MHz or less at ff_1v98_0c, and the unity-gain loop has a row of its own.
     - Rows ota_pm (ota_loop bench) and ota_pm_sampling (ota_sampling_loop bench).

2. Review of the first circuit
==============================

The first landing (every leaf as a first cut, the controller in co-simulation, seven benches) was read as netlists and waveforms. Each finding below gives its failing case, the fix now in the design, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Cvar stayed on the summing node through every Phi2, so the feedback factor fell from 0.40 at x1 to about 0.1 at x8 and 9% (tt) to 20% (ss_1v62_70c) of each reference step was still outstanding at the strobe. A residue inside that band was misjudged for good. At x8, vin = +47.8 mV gave +11.8 LSB at tt_1v80_27c and at ss_1v62_70c, and at x4, vin = +98.25 mV gave +4.98 LSB at tt_1v80_27c.
     - high
     - The sampler's units reach the summing node through an attach switch, closed only in PhiS and Phi-in (cycles 0 to 4). From the first Phi2 on, the summing node carries no Cvar and the Phi2 feedback factor is the same at every gain. The floating units sit at vcm, so the open switch leaks nothing onto the integrator. The ota_loop load lost Cvar with it.
     - The project's rows gain2_codes_typ, gain4_codes_typ, gain8_codes_typ (tt_1v80_27c, 3 LSB) and gain2_codes_slow, gain4_codes_slow, gain8_codes_slow (ss_1v62_70c, 6 LSB), each at an input whose residue after the first step lay inside the old band; before the change the x4 and x8 rows failed (+4.98, +10.1 and +11.8 LSB), and the x2 rows passed (+0.82 and +4.34 LSB), since the x2 band is too narrow for a 3 or 6 LSB miss. Also gain8_error and ota_pm, and the model's equations, which detach Cvar after Phi_in (doc/model.rst).
   * - 12
     - The leaf schematics were typed out by a writer from SPICE drafts, and the sampler was generated: every pin carried a label, no wire was drawn, and the OTA could not be read from its schematic.
     - high
     - Each leaf's xschem schematic and symbol is its one source, written by hand: bias, ota, cmfb, preamp and latch with wires, the switch arrays and the capacitor array joined by labels with instance arrays, and the phase driver built from one delay-stage subcell and one gated-driver subcell. The writer, the generator and the drafts are gone.
     - The rendered schematics (make svg). Each new netlist was compared once, device by device, with the draft it replaced; the differences are only the changes named in this table and in "damsac design failures".
   * - 13
     - At each falling strobe the latch kicked pre_p and pre_n to 2.43 and 2.11 V at tt_1v80_27c, 0.63 V above avdd.
     - medium
     - The StrongARM's input pair is a pfet_01v8_lvt pair of the same 4 um^2 with its tail switched from the inverted strobe, the regenerative and reset devices turned over to match, and the output latch built of NAND gates. The preamplifier's outputs sit just below avdd, where that pair is near cut-off and carries little channel charge, and the side at avdd carries none. The nMOS pair had dragged its tail and channel charge onto nearly unloaded preamplifier outputs when the reset devices pulled its drains up.
     - The comparator bench prints pre_peak_v and pre_low_v for the preamplifier and latch alone (1.807 V at most at tt_1v80_27c, 1.986 V at ff_1v98_70c, against 2.44 and 2.72 V with the old latch), and the convert bench prints them for every conversion of the CI run.
   * - 14
     - The OTA's GBW was 2.02 MHz at ss_1v62_70c against the 2.2 MHz budget, and the drawn core adds wiring.
     - medium
     - The Miller capacitors went from W = L = 21.1 to 19.3 um (0.90 to 0.76 pF). GBW is 2.42 MHz at ss_1v62_70c and 4.83 MHz at ff_1v98_0c on the schematic (ota_loop bench), with the loop rows met.
     - ota_loop's gbw_hz at every corner (CI run), on the extracted core.
   * - 15
     - error_lsb compared an MSB-aligned N-bit code with the 10-bit ideal, so an ideal converter at BITS = 6 read -15.5 to +0.5 LSB.
     - low
     - The convert bench and make convert compare the code with the N-bit code centre, 2^(10-N) (2^(N-1) + vin/LSB_N - 0.5), and print the error in N-bit LSBs.
     - Known-answer tests in tests/test_convert.py at BITS = 6 and 10, and a test that evaluates the bench's own expression against them.
   * - 16
     - The conversion rows judge the first frame after reset, which the controller marks invalid.
     - low
     - The README says which frame each row judges and why.
     - The startup row judges the first valid code after a supply ramp.
   * - 17
     - The README's 61 CPU s per conversion was a lone run; CI's own logs showed 89 to 99 s at tt and up to 162 s for mismatch samples.
     - low
     - make test prints ngspice's analysis time of every run of the sign-off it made (tools/runtimes.py), and the README records CI's figures. Three runs side by side at tt_1v80_27c, one nominal and two mismatch samples, took 68.5, 68.4 and 67.7 s, so a mismatch sample is no slower in itself; CI's slower runs are runs that shared the machine with seven others.
     - CI's log (make runtimes).
   * - 18
     - cmfb_loop copied the OTA's load size by hand, the Phi2 load was written out in three decks, benches/phasedrv_check.sp ran from nowhere, and the controller's Phi-in drove nothing.
     - low
     - cmfb_loop is loaded by the OTA instance itself, the three loop benches share benches/phi2_load.inc built from the project's own switch and preamplifier cells, the phase-driver check runs at every corner from make corners, and the controller's Phi-in output became the attach phase of finding 11.
     - Rows ota_pm, ota_pm_sampling, cmfb_pm; make corners.

3. Review of the finished converter
===================================

The landing that completed the specification was read as a designer reads it: the rendered schematics, the core's layout picture, the controller, the model and its document, the sign-off logs at all five corners, and one conversion at ff_1v98_70c and +0.2 mV with every node and the avdd current saved. Each finding below gives its failing case, the fix now in the design, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The preamplifier's internal nodes net3 and net4 reached 2.32 V, 0.34 V above avdd, as az opened at the end of PhiS (ff_1v98_70c, +0.2 mV).
     - medium
     - The nodes' vcm ties close on az's complement instead of conv, so the nodes are held through the gap between az and conv ("damsac design failures", entry 40). The latch's strobe_b and output nodes, the next nearest to the rails, got small capacitors (entry 41).
     - Rows comparator_over and comparator_under (comparator bench), which hold every internal node of the preamplifier and latch within 0.2 V of the rails at every corner.
   * - 20
     - The 10-bit model SNDR met 56 dB with 0.17 dB to spare over the five samples of sndr_model, and another draw of thirty samples at ff_1v98_70c gave two below 56 dB.
     - high
     - The halving error was cut at its cause (finding 26), and the decision noise from 295 to 259 uV at tt_1v80_27c by 15 fF on each preamplifier output, which narrows the noise bandwidth at the strobe within the 100 ns time constant. Thirty samples of a draw of the project's own (``make yield``, seed 11) now give 56.13 to 58.25 dB at 10 bits over the five corners, the worst at ff_1v98_70c, where the same draw gave 56.00 dB before the changes. Every sample reaches 56 dB, but 13 of the 150 fall short of the 1 dB of margin asked for. The largest remaining loss is a step charge that the C2 reset switches leave under mismatch ("damsac design failures", entry 47). Its cure at tt_1v80_27c and the fast corners lost up to 2.3 dB at the slow corners and was taken out, so the margin stays open in signoff/pending.
     - Row sndr_model. The thirty-sample run of every corner, outside CI, is in "Model SNDR yield" (``make yield``).
   * - 21
     - The avdd current at ff_1v98_70c reached 1.58 times its mean over 50 ns windows, and no figure of the project showed the supply current.
     - low
     - The excursions were the latch's decisions, 0.13 to 0.42 pC each within about 10 ns. The latch runs from its own node behind a kit resistor and 8 pF, so the 50 ns peak is now 1.11 times the mean at tt_1v80_27c and ff_1v98_70c ("damsac design failures", entry 44).
     - The datasheet's supply-current curve and table, from the supply_current bench at both corners (``make supply``).
   * - 22
     - The bias cell drew 2.23 uA beside ibias against its 2 uA budget.
     - low
     - nbias is the ibias diode's own gate, and the second nMOS diode is gone, so the bias cell draws 1.11 uA beside ibias (entry 45).
     - power_blocks run (doc/power_blocks.csv) and row power_typ.

4. Review of the modes and the whole IP
=======================================

The plan's sections on twelve bits, switched bias and the whole IP drawn were read against the built design, with figures from the schematics, the power record and the model. Findings 23 and 24 concern the switched bias, which is built in the next step of the design, and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - At rate 01 the CMFB tails at x0.4 leave the degenerated pairs linear only to 0.16 V, so an output of +-0.375 V a side leaves the common-mode loop without gain.
     - high
     - The degeneration is to switch with the tail current, so that I_tail R stays near 0.4 V at every rate.
     - Not built yet: the switched bias is the next step, and its rows (cmfb_pm at every rate, the common mode at the end of PhiS at every rate, conversions at +0.75 V at rate 01) come with it. It stands in signoff/pending.
   * - 24
     - Switching block fingers alone misses the 14 uW of rate 01, and switching the bias-cell diode alone costs gm/Id at x4.
     - medium
     - Bias-cell diode fingers below x1, block fingers above x1, and the bias cell inside its budget. The last part is built (finding 22): the fixed power of ibias and the bias cell is now 4 uW.
     - Power at every rate and ota_loop's gbw_hz at rate 11 come with the switched bias (signoff/pending). power_blocks run for the bias cell.
   * - 25
     - The 150 uV decision-noise budget at 12 bits cannot come from the bias, since the noise behaves as kT/C of the OTA's and preamplifier's own capacitances.
     - medium
     - The decision noise is cut where today's power allows (259 to 299 uV, finding 20), and the 12-bit SNDR that it allows is recorded with its budget ("damsac converter model", Section 3).
     - Row sndr12_model, which prints the 12-bit SNDR at every corner over the samples of sndr_model, and the model's decision_noise_uv.
   * - 26
     - The model's step fit read a halving error of -0.046 to -0.060% at every corner, against -0.015% from the halving bench, with Cx1 - Cx2 at 0.00 fF.
     - medium
     - The term was 0.715 fF of coupling between each C2 bottom plate and the Cint unit beside it, which made a subtracting step 0.14% larger than an adding one. A grounded metal3 line in every column gap of the array removes it ("damsac design failures", entry 42). The model reads -0.0016 to -0.0073% at the five corners, and the random part over thirty seeds at tt_1v80_27c has a sigma of 0.019%.
     - Row halving_error (the model without mismatch, every corner, within 0.025%); benches/halving_loop.sp and runs/mismatch.toml, outside CI; the 12-bit linearity run.
   * - 27
     - If bits or rate change mid-frame with the clock, the rest of the frame runs at the old setting and a wrong code goes out with valid high.
     - medium
     - The controller registers bits at cycle 0, and valid stays low for a frame in which the pins changed and for the frame after it. rate will join the same register.
     - Row ctrl_bench: the controller bench changes bits in every half cycle of a frame at 6 to 12 bits; the planted fault ctrl_frame_12bit.

5. Found while building
=======================

This case was found while the first circuit was built, and is kept with the findings because it changed a row's figure.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The preset as first planned tied the OTA outputs to vcm through all of reset, so an OTA with no bias current read 0.9 V and met the start-up limit. If it falls to 0 V once the preset opens, no row sees it, since the start-up figure was already met and the other benches start from an operating point.
     - high
     - The start-up figure is reported as 999 us unless the output common mode is within 20 mV of 0.9 V at the end of PhiS of the first two frames after reset, with the preset open, valid stays low in the first frame, and the first valid code is right.
     - Row startup (startup bench). The planted fault startup_no_bias (the core's nbias pin tied to avss in a copy) makes the startup bench report 999 us at tt_1v80_27c, with the common mode at 1.44 and 1.41 V and the first valid code 1023. The fault now reruns row startup_slow, the same figure at ss_1v62_0c, where it also reads 999 us.

6. Review of the twelve-bit mode
================================

The landing that built the 12-bit mode was read as a designer reads it, with the comparator's and switches' schematics, the controller, the model's yield and 12-bit linearity records and the sign-off logs at every corner. Findings 34 to 38 come from a later reading of the plan's Section 8. Each finding below gives its failing case, the fix now in the design, and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The C2 reset switches were thought to leave mismatched channel charge on the Y2 plates that the polarity cross turns into a step charge with the step's sign, 0.13 to 0.19 mV in the worst samples at tt_1v80_27c. At 12 bits the ramp gave DNL up to +6.2 LSB and missing codes at 3 of 30 seeds, and at 10 bits 13 of 150 samples of the project's own draw fell below 57 dB.
     - high
     - The charge is an offset between the summing nodes that each share carries with the step's sign ("damsac design failures", entry 47). The refsw switches were sized for the rate-11 clock, the Y2 short opens on a late fall of Phi1 with the share after it, and the model bench holds PhiS as the controller does. The lowest 10-bit SNDR of the seed-11 draw rose from 56.13 to 56.80 dB, with 2 of 150 samples under 57 dB. The step-charge rows stay unmet, with three recorded attempts.
     - Rows subtract_charge, add_charge and polarity_charge (model, five samples, every corner); ``make yield`` ("Model SNDR yield"); ``make linearity BITS=12`` ("Model linearity at 12 bits").
   * - 29
     - The short of y2p to y2n lost up to 2.3 dB at the slow corners, and the cause was not known.
     - high
     - The reading at ss_1v62_0c found the gaps sound (19.9 ns from the resets to the short, 6.6 ns from the short to the share, y2p - y2n at -0.05 mV) and the sample's loss in a summing-node offset of +0.56 mV of a new mismatch draw (entry 47). The short now opens on its own late Phi1 output, and the share's last delay stage waits for it.
     - Rows reset_short_gap and short_share_gap (phasedrv_check, every corner, 3 to 30 ns); the planted fault reset_short_gap.
   * - 30
     - The 12-bit SNDR row cannot be met at ff_1v98_70c with 1 pF units, where kT/C, decision noise and quantization leave 59.2 to 59.45 dB.
     - medium
     - The row is kept and printed unmet. After the step-charge cure its lowest figure over the samples of sndr_model is 58.87 dB against 56.91 dB.
     - Row sndr12_model with four out_of_reach records (doc/attempts/).
   * - 31
     - The latch's NAND stack node reached -0.190 V over thirty seeds at ss_1v62_0c, and the comparator was judged under mismatch by no row.
     - medium
     - 2.8 fF of MIM on each NAND stack node ("damsac design failures", entry 56). Over thirty seeds at every corner (runs/comparator.toml, seed 7) the stack nodes stay above -0.102 V and every node of the comparator within 0.162 V of the rails. The comparator bench now judges the whole comparator after offset storage with an offset search. It resolves +-1 mV at 27 of 30 seeds, and three seeds keep 1.19 to 1.56 mV of the preamplifier's offset and decide wrong (entry 57), which stays in signoff/pending. The bare latch decides 1 mV right at every corner in 17.7 to 21.2 ns (latch_check).
     - Rows comparator_over, comparator_under and comparator_decisions over five samples at every corner; runs/comparator.toml at thirty seeds; latch_check at nominal.
   * - 32
     - make corners had not been run on the 12-bit design.
     - low
     - make corners was run on the design with the step-charge cure, and doc/corners.rst names that run in place of the older records. The crossings of the blocks that changed (refsw, phasedrv, latch) were run again. The rate-11 halving error at the ff_1v62_70c crossing is +0.031%, over the 0.025% that halving_rate11 holds at the corners, and stands in signoff/pending.
     - "damsac runs outside CI", Section 7.
   * - 33
     - Another draw of thirty samples at ss_1v62_0c put one sample at 55.44 dB at 10 bits, and the subtracting step's charge spread twice as wide there as at tt_1v80_27c.
     - high
     - The model bench ended PhiS after 2 us, with the OTA's common mode still settling, most of all at ss_1v62_0c, while the controller holds it for 7.5 us ("damsac design failures", entry 49). On the circuit before the cure, the controller's PhiS alone took the subtracting step's sigma over a seed-23 draw of thirty at ss_1v62_0c from 0.137 to 0.055 mV (0.070 mV at tt_1v80_27c) and the draw's lowest 10-bit SNDR from 56.11 to 57.40 dB. With the cure the same draw gives 57.55 to 58.37 dB at 10 bits and 59.37 to 60.66 dB at 12 bits, and the seed-11 draw 57.75 dB at its lowest, the best of the five corners.
     - ``make yield`` and a second draw at ss_1v62_0c (``signoff sim runs/yield.toml model --corner ss_1v62_0c --samples 30 --seed 23``), in "Model SNDR yield".
   * - 34
     - At the rate-11 clock the minimum refsw switches would leave 0.58% of C2's last voltage after its reset at ss_1v62_0c.
     - high
     - The C2 resets and the reference switch are twice the minimum, and every refsw path settles within a tenth of the 268 ns phase at ss_1v62_0c. The halving bench's fitted error at a 0.59 us period is -0.007 to +0.015% at the five corners (entries 50 and 51).
     - Row halving_rate11 (halving bench, three shares in a row, every corner, within 0.025%); row halving_error without mismatch.
   * - 35
     - A single gap figure at every corner cannot be met by delay stages, which spread 2.7 times over the corners.
     - high
     - Every non-overlap gap of the phase driver and the two gaps of the short are held within 3 to 30 ns at every corner; the shortest is 4.39 ns at ff_1v98_0c and the longest 28.03 ns at ss_1v62_70c. The cure is judged by the step-charge rows, not by a longer gap.
     - Rows phase_gap_min, phase_gap_max, reset_short_gap and short_share_gap (phasedrv_check, every corner).
   * - 36
     - A step-charge budget of 0.05 mV a polarity allows 0.10 mV between the polarities, which the 12-bit DNL follows at 20 to 25 LSB per mV.
     - high
     - The difference between the polarities has its own row at 0.02 mV.
     - Row polarity_charge; ``make linearity BITS=12``.
   * - 37
     - The controller cannot see the clock, so a rate change in the wrong order runs a frame at 1.7 MHz on the x0.4 bias with valid high, and gain[2:0] is not registered.
     - medium
     - Not built yet: it belongs to the switched bias, which is the next step, and stands in signoff/pending under switched-bias.
     - Not built yet.
   * - 38
     - The switched-bias rows would add about 90 to 100 CPU-minutes to CI.
     - medium
     - Not built yet: it belongs to the switched bias, and stands in signoff/pending under switched-bias.
     - Not built yet.
