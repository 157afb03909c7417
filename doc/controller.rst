=================
damsac controller
=================

1. Design
=========

The controller, ``rtl/damsac_ctrl.sv``, sequences one conversion per frame and holds the successive-approximation register. A frame lasts 16 clock cycles (40 µs at 400 kHz) at 6 to 11 bits and 17 cycles (42.5 µs) at 12 bits. The controller drives the switch phases through phasedrv, which adds the non-overlap gaps, and reads the latch's decision after each strobe.

Every phase output changes at both clock edges. Each is the XOR of a rising-edge and a falling-edge flip-flop, and only one of the pair changes at an edge, so the output switches once per edge without a glitch and needs no dual-edge cell. A 5-bit counter gives the cycle of the frame. It rests at 31 in reset, a value that no frame reaches, and the first rising edge after reset opens cycle 0.

The bits pins are registered at the rising edge that opens cycle 0, and the whole frame runs on the registered value, so a change of the pins takes effect at the next frame. The resolution N is the registered value clamped to 6 to 12. Decision k is registered at the rising edge of cycle k + 4 into code bit 12 - k, so the code is MSB-aligned and its low 12 - N bits are zero. At 10 bits, code[11:2] holds the 10-bit code and code[1:0] is 0. Code and valid update at the rising edge of cycle N + 4, and valid stays high for that one cycle. The last cycle of the frame is 15 up to 11 bits and 16 at 12 bits.

valid stays low in the first frame after reset, because after a power-up the offsets and the reference charge of that frame may have been stored before the analog side had settled. It also stays low around a change of the bits pins, as Section 4 describes. The code register is loaded in those frames as in every other.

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
     - resolution N, static, registered at the edge that opens cycle 0; 0 to 5 act as 6 and 13 to 15 as 12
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
     - 12
     - MSB-aligned code, offset binary
   * - valid
     - out
     - 1
     - code is new and may be used, high for one cycle

In ngspice the controller runs through d_cosim as ``rtl/damsac_ctrl_cosim.sv``, which packs the ports into one input and one output vector, because vlnggen sorts ports by name. ``make cosim`` builds it into ``build/cosim/damsac_ctrl_cosim.so``, and ``spice/ctrl.spice`` wraps it as the subcircuit damsac_ctrl with digital bridges. The vectors hold the bits given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector bits
     - Signal
   * - ins[6:4]
     - clk, rst_n, comp
   * - ins[3:0]
     - bits[3:0]
   * - outs[23:13]
     - pre, phi_s, az, ug, attach, conv, phi_1, phi_2, phi_2a, phi_2s, strobe
   * - outs[12:1]
     - code[11:0]
   * - outs[0]
     - valid

3. Timing
=========

The table below gives the level of each phase output in reset and in the high (H) and low (L) half of each cycle of the frame. The columns 5 to N + 3 hold the N - 1 reference steps, and d is the decision registered at the rising edge that opens the half cycle. The last column runs to cycle 15, or to cycle 16 at 12 bits.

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
     - N + 4 to last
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

4. Pin changes
==============

At every rising edge the bits pins are compared with the value registered for the frame. At the edge that opens cycle 0 they are compared with the value of the frame before, just before it is replaced, and that edge counts for the frame that it opens. A difference at any edge marks the frame as changed. Every difference of the 4-bit word counts, also between two values that clamp to the same resolution (13 and 15, for example). A pulse on the pins that begins and ends between two rising edges is not seen.

valid stays low in a frame that is marked changed by its update edge (cycle N + 4), that edge included, and in the frame after any frame that was marked changed. A change seen after the update edge therefore leaves the frame's own code valid, since that code was complete before the change. The first frame after reset counts as the frame after a change, and the first edge after reset is not compared, because the register then holds no pin value. The table below gives the frames with valid low for a change of the pins within frame k, by the edge at which it is first seen.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - First seen at the rising edge of
     - Frame k
     - Frame k + 1
     - Frame k + 2
   * - cycle 1 to N + 4 of frame k
     - low
     - low, new width
     - valid
   * - cycle N + 5 to the last cycle of frame k (none at 11 and 12 bits)
     - valid
     - low, new width
     - valid
   * - cycle 0 of frame k + 1 (pins changed in the last low half of frame k)
     - valid
     - low, new width
     - low

Two flip-flops hold the rule: changed for the frame in progress, and settling, which takes changed at the edge that opens cycle 0. changed leaves reset set, which gives the first frame its low valid. The registered pins form one word (frame_pins), so another static pin group can join the same comparison.

5. Testbench
============

``tb/damsac_ctrl_tb.sv`` runs the controller in Verilator (``--binary --timing``) against a behavioural model of the integrator, the halving reference and the latch. The model acts once per half cycle on the controller's own outputs:

- while ΦS is high and conv low the input is tracked, the residue is zero and the next reference step is Vref = 0.8 V;
- in Φin (conv and attach high, ΦS and Φ1 low) the residue becomes gain × vin;
- at each Φ2 the step halves and the residue moves by it, down under phi_2s and up under phi_2a;
- at each strobe the latch output becomes 1 if the residue is zero or positive, and holds until the next strobe.

The bench keeps its own copy of the frame rule. At each rising edge it reads the bits value that it drives, takes it as the frame's width at the edge that opens cycle 0, and marks the frame changed when the value differs from that width at any edge. The expected valid follows Section 4 from these marks.

The stimulus holds one frame per input. Every 10-bit code centre, vin = (c - 511.5) × 1.6 V / 1024, is converted at 6, 7, 8, 9 and 10 bits, and every 12-bit code centre, vin = (c - 2047.5) × 1.6 V / 4096, at 11 and 12 bits. Each width also converts inputs 1/16 of an LSB inside each end of the range (of a 10-bit LSB at 6 to 10 bits, of a 12-bit LSB at 11 and 12 bits) and ±0.85 V beyond it. At 10 and 12 bits the bench adds inputs 1/8 LSB inside both edges of every 37th code and 34 inputs at gain 8, and 66 inputs are converted with bits set to 0, 5, 13 and 15.

bits changes a quarter cycle into a half cycle, away from both clock edges. The change frames step through the widths 10, 12, 6, 11, 12, 13, 7, 8, 9, 5, 15, 0 and back to 10, and each of these twelve changes is made once in every half cycle of the frame, cycles 0 to 15 and, from a 12-bit frame, cycle 16. The frame with the change is followed by two frames at the new width. When the width must move before a change frame, two frames at that width come first, so that the change frame starts with valid allowed. Three short pulses on bits complete the set: one inside cycle 9, which no rising edge sees, one across the rising edge of cycle 9, and one across the edge that opens a frame, which then runs on the pulse value.

Eight resets fall in mid-frame: in the Φ2 half of cycle 7, in the low halves of cycles 4 and 9, in the preset half cycle, during valid at 8, 10 and 12 bits, and in cycle 11 of a 12-bit frame after a change of bits. Four are released with clk high and four with clk low, and a few frames follow each. While rst_n is low, bits takes the width of the next frame, which is not a change.

The bench samples every output in the middle of each half cycle and checks the items in the table below. A failed check prints one line starting with ``FAIL``, up to the first 1000, and the run goes on.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Rule
   * - code
     - At cycle N + 4 of every frame, the first after reset and the changed ones included, the code equals the ideal N-bit code floor(gain × vin / LSB_N) + 2^(N-1), clamped to 0 and 2^N - 1 and shifted left by 12 - N. N comes from bits at the edge that opened the frame.
   * - code held
     - The code changes only at the rising edge of cycle N + 4, or to zero in reset.
   * - phase order
     - phi_1 and phi_2 are never high together, phi_2a and phi_2s only inside phi_2 and never together, and ug never with pre.
   * - timing table
     - Each phase output has the level of Section 3 for the frame's own N in every half cycle, phi_2a and phi_2s after the decision that the model gave. After a release with clk high, the half cycle before cycle 0 holds conv alone.
   * - valid
     - Valid is high in both halves of cycle N + 4 of every frame that Section 4 allows, and low elsewhere.
   * - reset
     - 1 ns after rst_n falls and in every half cycle while it is low, the outputs have their reset values.
   * - stimulus
     - bits at the edge that opens a frame is the width planned for it.
   * - completion
     - Every planned reset and pin event was applied.

The bench prints ``checks``, ``conversions``, ``invalid_frames`` (conversions with valid expected low), ``pin_events``, ``resets`` and, last, ``failures``, the number of failed checks. It exits non-zero only if it cannot be built or run. Its flip-flops start from random values (``--x-initial unique``), and rst_n falls 100 ns into the run so that the asynchronous reset sees an edge.

The bench does not judge the analog side: the model is ideal, with no settling, offset, noise or halving error. It does not see the non-overlap gaps, which come from phasedrv, nor glitches inside a half cycle, since it samples once per half cycle. It changes bits only a quarter cycle away from the clock edges, changes comp only after a strobe, and never releases rst_n at a clock edge, so setup and hold at the bits pins and reset recovery and removal are left to the flow's timing checks.

6. Reset test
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
     - X whenever rst_n is low, as a static pin may be then; 12 from the first release and 10 from the second, so that both frame lengths run
   * - comp
     - X from power-up and from each reset until the first strobe after release, because the latch has no reset; from then on a known pseudo-random decision at every strobe

Every output bit, the twelve code bits included, is checked for X or Z every 50 ns, from 1 ns after rst_n first falls to the end of the second valid frame after the second release. The test prints ``samples``, ``valid_pulses`` (2 when both valid frames were reached) and, last, ``unknown_outputs``, the number of output bits that were ever unknown. Each of them is listed once with the time at which it was first seen.

Icarus takes an unknown ``if`` condition as false. While rst_n is low every flip-flop takes its reset branch, and from release bits is known, so no branch of the controller decides on an unknown value during the judged time. The test does not cover an unknown clk or an unknown rst_n after power-up, and it does not judge output values, which the Verilator bench does.

7. Running the benches
======================

``make ctrl`` builds and runs both benches from source under ``build/ctrl/``. In sign-off they are the command benches ctrl and ctrl_reset of ``signoff/damsac.toml``, which run ``tools/ctrl_bench.py`` in their own run folder. The script fails the bench when the build or the run fails, or when the run does not end with its figure. Both rows are held at tt_1v80_27c alone, since no analog corner bears on a logic simulation.

Two planted faults aim at the ctrl_bench row, which must fail with each. ``tests/faults/ctrl_decision_bit.patch`` stores each decision one bit low. ``tests/faults/ctrl_frame_12bit.patch`` lengthens the frame only beyond an update cycle of 16, so at 12 bits the frame keeps 16 cycles and the twelfth decision, the code and valid never come.

The results below come from the RTL, in the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Figure
     - Value
     - Run
   * - ctrl.failures
     - 0
     - ``signoff sim signoff/damsac.toml ctrl`` (8,447,774 checks, 15,191 conversions of which 1162 with valid low, 399 pin events, 8 resets; 3.6 s of simulation after a 30 s build)
   * - ctrl_reset.unknown_outputs
     - 0
     - ``signoff sim signoff/damsac.toml ctrl_reset`` (4222 samples, 2 valid pulses)
   * - ctrl.failures with ctrl_decision_bit
     - 15,124
     - ``tools/ctrl_bench.py ctrl`` on a copy of the tree with the patch applied
   * - ctrl.failures with ctrl_frame_12bit
     - 936,172
     - the same, with that patch

The bench was also run on copies of the controller with one slip each in the pin rule, and every slip failed it. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Slip
     - ctrl.failures
   * - resolution taken from the pins, not from the registered value
     - 198,225
   * - pins and settling registered at the edge of cycle 1 in place of cycle 0
     - 2210
   * - a difference at the edge that opens cycle 0 not counted
     - 926
   * - valid low only in the changed frame, not in the frame after it
     - 834
   * - the comparison at the update edge left out of valid
     - 48
   * - valid allowed in the first frame after reset
     - 18
