======================
damsac design failures
======================

1. Failures met while building
==============================

Each failure below was seen in a simulation of the schematic. The table gives what was seen, its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - #
     - Seen
     - Cause
     - Fix
   * - 1
     - The first full conversion at tt_1v80_27c of +10 mV gave code 496 against 517.9, and the residue before the first decision was -10 mV.
     - The integrator inverts. With vinp's Cvar array on sump, whose Cint closes the loop from outn, the output was -G vin while the reference steps and decisions kept their sense.
     - vinp's Cvar array now feeds sumn and vinn's feeds sump, so the residue before the first decision is +G vin.
   * - 2
     - Every code bit measure failed with "out of interval" although the conversion ran.
     - The bits were read at the last time point of the transient, which ngspice's find-at does not reach.
     - Each conversion bench runs 0.2 us past the time at which it reads the code.
   * - 3
     - A pMOS current source of the preamplifier, drawn as one narrow W=0.8 device beside the W=2 pbias unit, carried about 30% more than its width ratio (preamp_loop bench at tt_1v80_27c).
     - Narrow-width threshold shift: a mirror whose devices differ in width copies with a width-dependent error.
     - Fractional copies are series stacks of the W=2, L=2 unit, so every mirror device has the unit's width.
   * - 4
     - Comparator decisions followed the previous decision instead of the residue near zero (convert bench at tt_1v80_27c).
     - The preamplifier's storage gates leaked through their lvt switches towards the swinging stage output during the conversion.
     - Each storage switch is a T switch whose middle node is held at vcm while the gate floats; the gate-side devices are long.
   * - 5
     - The StrongARM latch kept a trace of the previous decision (preamp_loop and convert benches at tt_1v80_27c).
     - The SR output latch loaded the two latch nodes unequally, depending on its state.
     - Set and reset inverters buffer the latch nodes, so both see the same load in every state, and the pair drains are cleared while strobe is low.
   * - 6
     - In the full conversion at tt_1v80_27c the OTA outputs and inputs fell to 0 V about 0.3 us after the preset opened and the unity-gain switch closed; the code was 341 for +10 mV. A bench of the OTA and CMFB alone in unity gain showed the same fall, with stage 1's outputs at 1.64 V already during the preset.
     - The preset tied the OTA outputs to vcm, which breaks the common-mode loop: stage 1's outputs went to whichever rail the small mismatch between its tail and its loads chose. At the high rail the output devices were off, the outputs fell once released, the unity-gain switch took the inputs down with them, and the input pair's tail collapsed before the cmfb could act.
     - The preset now holds the OTA inputs at vcm and shorts the two outputs together, so the common-mode loop stays closed through reset and every node sits at its operating point when the unity-gain switch closes.
   * - 7
     - With the preset fixed, the output common mode settled 114 mV below vcm at tt_1v80_27c (and 75 mV at ff_1v98_70c).
     - Stage 1's loads were part fixed pbias copies and part cmfb copies, with the tail built of two device sizes. The cmfb had to supply the corner-dependent difference of the three, and its degenerated pairs give only about 0.5 uS a side.
     - The cmfb copy is now the whole stage 1 load, and the tail is seven devices of the cmfb's tail size, so the two balance at zero error by construction; the load is 4% narrower than the ideal 7/4 ratio for its higher drain voltage. The common mode now settles within 5 mV of vcm at all five corners.
   * - 8
     - One conversion run took about 2.9 CPU minutes at tt_1v80_27c.
     - The conversion benches read the code of the second frame, so each run simulated two frames.
     - The code is read 1 us after the rising edge that loads it in the first frame, and a run is one frame again (about 1 CPU minute).
   * - 9
     - The ota_loop bench at ff_1v98_0c aborted its current measurement with "timestep too small", and its AC sweep gave a loop crossing at 117 MHz and a phase margin of 274 degrees, although the operating point was symmetric and sound.
     - The loop break used 1e12 H inductors with 1 F injection capacitors and swept to 1 GHz, a range of admittances beyond double precision, so the AC solution was numerical noise above a few hundred hertz; the transient through the same inductors could not start.
     - The break is now 1e10 H with 1 uF injection capacitors, swept to 100 MHz, in all three OTA and CMFB loop benches, and the block currents are read from the operating point. The figures at tt_1v80_27c did not move, and ff_1v98_0c gives 78.7 degrees.
