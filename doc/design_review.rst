=============================
damsac design review findings
=============================

1. Findings
===========

Each case below was worked through the plan before design started and broke it. The table gives the failing case, its severity, the fix that was folded into the design, and the run or test that covers it now. A case whose covering part is not built yet says so, and its part stands in ``signoff/pending``.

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
     - Row offset_mismatch (ten fixed-seed samples of the convert bench). The convert run with a deliberately unbalanced input pair, meant to be recorded outside CI, has not been run yet.
   * - 3
     - A preamplifier with plain pMOS diode loads needs about 0.6 V of overdrive on a device of 1 V threshold. At ss_1v62_0c the pair is off or the gain is 1 to 3, so the latch offset reaches the input nearly whole.
     - high
     - Each load is a pfet_01v8_lvt diode beside a pMOS current source that carries most of the branch, with a second stage where one stage gives under 10 V/V. The latch input pair is 4 um^2 or more.
     - The preamp_loop bench prints preamp_gain at every corner beside the loop's phase margin (row preamp_pm).
   * - 4
     - In the first Phi2 at ss_1v62_0c, X1 and X2 meet at 1.1 V through a transmission gate whose devices both sit below threshold, so the MSB share does not finish in 1.25 us.
     - high
     - Every switch on a node between 0.5 and 1.3 V uses nfet_01v8_lvt and pfet_01v8_lvt.
     - Row codes_corners at ss_1v62_0c (convert bench). The separate reference-switch settling run at the corner crossings has not been run yet.
   * - 5
     - Noise at 70 C left out the Cint reset, the Coff sample, the C1 sample, the C1/C2 shares and the comparator's storage capacitors, so the stretch SNDR of 59 dB was out of reach.
     - high
     - Every sampling event goes into the model with its weight, the storage capacitors are 0.5 pF or more, and the halving error is held to 0.05%.
     - Not built yet: the model and its rows sndr_model and sndr_stretch are pending. The storage capacitors are 0.5 pF or more in the preamplifier schematic.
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
     - The startup bench fails its figure unless valid stays low in the first frame and the first valid code is within 6 LSB. The controller bench (row ctrl_bench) is not built yet.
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
   * - 11
     - The preset as first planned tied the OTA outputs to vcm through all of reset, so an OTA with no bias current read 0.9 V and met the start-up limit. If it falls to 0 V once the preset opens, no row sees it, since the start-up figure was already met and the other benches start from an operating point.
     - high
     - The start-up figure is reported as 999 us unless the output common mode is within 20 mV of 0.9 V at the end of PhiS of the first two frames after reset, with the preset open, valid stays low in the first frame, and the first valid code is right.
     - Row startup (startup bench). A copy of the startup bench whose OTA had its nbias and pbias tied off, run once by hand at tt_1v80_27c outside CI, reported settle_us = 999 with the common mode at 1.164 and 0.974 V and the first valid code 0. The planted fault that kills the OTA bias in CI is not built yet.
