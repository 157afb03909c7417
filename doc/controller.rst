=================
damsac controller
=================

1. Design
=========

The controller, ``rtl/damsac_ctrl.sv``, sequences one conversion in a frame of 16 clock cycles (40 µs at 400 kHz) and holds the successive-approximation register. It drives the switch phases through phasedrv, which adds the non-overlap gaps, and reads the latch's decision after each strobe.

Every phase output changes at both clock edges. Each is the XOR of a rising-edge and a falling-edge flip-flop, and only one of the pair changes at an edge, so the output switches once per edge without a glitch and needs no dual-edge cell. A 4-bit counter gives the cycle of the frame. It rests at 15 in reset, and the first rising edge after reset opens cycle 0.

The resolution N is taken from ``bits`` and clamped to 6 to 10. Decision k is registered at the rising edge of cycle k + 4 into code bit 10 - k, so the code is MSB-aligned and its low 10 - N bits are zero. Code and valid update at the rising edge of cycle N + 4, and valid stays high for that one cycle. In the first frame after reset the code register is still loaded, but valid stays low, because after a power-up the offsets and the reference charge of that frame may have been stored before the analog side had settled.

2. Ports
========

The controller has the ports below. Every output comes from a flip-flop or from the XOR of a flip-flop pair.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 72

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - 400 kHz clock, both edges used
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - comp
     - in
     - 1
     - latch decision, 1 for a positive residue, read at the rising edge after each strobe
   * - bits
     - in
     - 4
     - resolution N, static; 0 to 5 act as 6 and 11 to 15 as 10
   * - pre
     - out
     - 1
     - OTA preset (inputs held at vcm, outputs shorted)
   * - phi_s
     - out
     - 1
     - ΦS: input sampled on Cvar, C1 charged, Cint reset
   * - az
     - out
     - 1
     - preamplifier offset storage
   * - ug
     - out
     - 1
     - OTA in unity gain, offset stored on Coff
   * - attach
     - out
     - 1
     - Cvar bus connected to the summing nodes
   * - conv
     - out
     - 1
     - Cvar bottom plates at vcm, for the charge transfer and the conversion
   * - phi_1
     - out
     - 1
     - Φ1: C2 reset
   * - phi_2
     - out
     - 1
     - Φ2: C1 shared with C2 and C2 dumped into the summing nodes
   * - phi_2a
     - out
     - 1
     - Φ2 polarity that adds, after a decision of 0
   * - phi_2s
     - out
     - 1
     - Φ2 polarity that subtracts, after a decision of 1
   * - strobe
     - out
     - 1
     - latch evaluation, rising at the falling clock edge
   * - code
     - out
     - 10
     - MSB-aligned code, offset binary
   * - valid
     - out
     - 1
     - code is new, high for one cycle

3. Timing
=========

The table below gives the level of each phase output in reset and in the high (H) and low (L) half of each cycle of the frame. The columns 5 to N + 3 hold the N - 1 reference steps, and d is the decision registered at the rising edge that opens the half cycle.

.. list-table::
   :header-rows: 1

   * - Output
     - Reset
     - 0 H
     - 0 L
     - 1, 2
     - 3
     - 4 H
     - 4 L
     - 5 to N + 3, H
     - 5 to N + 3, L
     - N + 4 to 15
   * - pre
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phi_s, az
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ug
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - attach
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
   * - conv
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - phi_1
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0
   * - phi_2
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - phi_2a
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not d
     - 0
     - 0
   * - phi_2s
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - d
     - 0
     - 0
   * - strobe
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0

Cycle 3 and the high half of cycle 4 form Φin, in which the sampled charge moves to Cint. The preset covers all of reset and the first half cycle of ΦS, and the unity-gain switch closes only after it opens. Code and valid are 0 in reset.

The reset is not synchronised to the clock. If rst_n rises while clk is low, the outputs keep their reset values until the rising edge that opens cycle 0. If it rises while clk is high, the falling edge that follows sets the hold state (conv alone) for the rest of that cycle, and the next rising edge opens cycle 0. Either way the first frame is complete.

4. Testbench
============

``tb/damsac_ctrl_tb.sv`` runs the controller in Verilator (``--binary --timing``) against a behavioural model of the integrator, the halving reference and the latch. The model acts once per half cycle on the controller's own outputs:

- while ΦS is high and conv low the input is tracked, the residue is zero and the next reference step is Vref = 0.8 V;
- in Φin (conv and attach high, ΦS and Φ1 low) the residue becomes gain × vin;
- at each Φ2 the step halves and the residue moves by it, down under phi_2s and up under phi_2a;
- at each strobe the latch output becomes 1 if the residue is zero or positive, and holds until the next strobe.

The stimulus holds one frame per input. Every 10-bit code centre, vin = (c - 511.5) × 1.6 V / 1024, is converted at 6, 7, 8, 9 and 10 bits, together with inputs 0.1 mV inside each end of the range and ±0.85 V beyond it. At 10 bits it adds inputs 1/8 LSB inside both edges of every 37th code and 34 inputs at gain 8, and 66 inputs are converted with bits set to 0, 5, 11 and 15. Six resets fall in mid-frame: in the Φ2 half of cycle 7, in the low halves of cycles 4 and 9, in the preset half cycle, and during valid at 8 and 10 bits. Three are released with clk high and three with clk low, and a few frames follow each.

The bench samples every output in the middle of each half cycle and checks the items in the table below. A failed check prints one line starting with ``FAIL`` and the run goes on.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Rule
   * - code
     - At cycle N + 4 of every frame, the first after reset included, the code equals the ideal N-bit code floor(gain × vin / LSB_N) + 2^(N-1), clamped to 0 and 2^N - 1 and shifted left by 10 - N.
   * - code held
     - The code changes only at the rising edge of cycle N + 4, or to zero in reset.
   * - phase order
     - phi_1 and phi_2 are never high together, phi_2a and phi_2s only inside phi_2 and never together, and ug never with pre.
   * - timing table
     - Each phase output has the level of Section 3 in every half cycle, phi_2a and phi_2s after the decision that the model gave.
   * - valid
     - Valid is high in both halves of cycle N + 4 of every frame after the first following reset, and low elsewhere.
   * - reset
     - 1 ns after rst_n falls and in every half cycle while it is low, the outputs have their reset values.
   * - completion
     - Every planned reset was applied.

The bench prints ``checks``, ``conversions``, ``resets`` and, last, ``failures``, the number of failed checks. It exits non-zero only if it cannot be built or run. Its flip-flops start from random values (``--x-initial unique``), and rst_n falls 100 ns into the run so that the asynchronous reset sees an edge.

The bench does not judge the analog side: the model is ideal, with no settling, offset, noise or halving error. It does not see the non-overlap gaps, which come from phasedrv, nor glitches inside a half cycle, since it samples once per half cycle. It keeps bits constant through each frame, changes comp only after a strobe, and never releases rst_n at a clock edge, so reset recovery and removal are left to the flow's timing checks.

5. Reset test
=============

``tb/damsac_ctrl_reset_tb.sv`` runs in Icarus (``iverilog -g2012``, ``vvp``) and looks for unknown outputs when the inputs that reset must override are unknown. The clock runs from the start, and the inputs are driven as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Input
     - Drive
   * - clk
     - 400 kHz from time zero
   * - rst_n
     - X for the first 100 ns, as while the supply ramps, then low for six cycles, released 300 ns into a low half; low again for three cycles from the seventh cycle of the third frame
   * - bits
     - X whenever rst_n is low, 10 from each release, as a static pin is by then
   * - comp
     - X from power-up and from each reset until the first strobe after release, because the latch has no reset; from then on a known pseudo-random decision at every strobe

Every output bit is checked for X or Z every 50 ns, from 1 ns after rst_n first falls to the end of the second valid frame after the second release. The test prints ``samples``, ``valid_pulses`` (2 when both valid frames were reached) and, last, ``unknown_outputs``, the number of output bits that were ever unknown. Each of them is listed once with the time at which it was first seen.

Icarus takes an unknown ``if`` condition as false. While rst_n is low every flip-flop takes its reset branch, and from release bits is known, so no branch of the controller decides on an unknown value during the judged time. The test does not cover an unknown clk or an unknown rst_n after power-up, and it does not judge output values, which the Verilator bench does.

6. Running the benches
======================

``make ctrl`` builds and runs both benches from source under ``build/ctrl/``. In sign-off they are the command benches ctrl and ctrl_reset of ``signoff/damsac.toml``, which run ``tools/ctrl_bench.py`` in their own run folder. The script fails the bench when the build or the run fails, or when the run does not end with its figure. Both rows are held at tt_1v80_27c alone, since no analog corner bears on a logic simulation.

The planted fault ``tests/faults/ctrl_decision_bit.patch`` stores each decision one bit low, and the ctrl_bench row must fail with it.

The results below come from the RTL, in the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Figure
     - Value
     - Run
   * - ctrl.failures
     - 0
     - ``signoff sim signoff/damsac.toml ctrl --corner tt_1v80_27c`` (3,004,573 checks, 5521 conversions, 6 resets)
   * - ctrl_reset.unknown_outputs
     - 0
     - ``signoff sim signoff/damsac.toml ctrl_reset --corner tt_1v80_27c`` (4122 samples, 2 valid pulses)
   * - ctrl.failures with ctrl_decision_bit
     - 5470
     - the same ctrl run on a copy of the tree with the patch applied
