damsac converter model
======================

The model (model/damsac_model.py) converts arrays of differential inputs phase by phase, as the transistors do: the sample on Cvar, the Phi_in transfer onto Cint, and for each of the N - 1 steps a C2 reset, a C1/C2 share and a step into Cint, with a comparator decision after the transfer and after every step. It takes its parameters from block simulations of the extracted core and its switches at the run's corner and mismatch sample, made by the model bench (model/bench.py), and it is held to the transistors by model_agreement. Every figure below comes from the model unless it says otherwise.

1. Equations
------------

Voltages are differential and relative to vcm. G = Cvar/Cint, c = C2/Cint, r = (C1 + Cx1)/(C1 + Cx1 + C2 + Cx2) and A is the OTA's open-loop gain. The closed-loop factor of a charge transfer with an input capacitance C is 1/(1 + (1 + C/Cint)/A).

.. list-table::
   :header-rows: 1

   * - Phase
     - Function
     - Equation
   * - PhiS
     - ``sample``
     - Cvar holds vin, Cint is reset, Coff stores the OTA offset with a summing-node error u on each side, C1 is charged to the references, the comparator stores its zero
   * - Phi_in
     - ``transfer``
     - vout = [G vin + (1 + G) u] / (1 + (1 + G)/A) + transfer offset
   * - comparator
     - ``compare``
     - d = vout + comparator offset + stored noise + decision noise > 0
   * - Phi1
     - ``reset_c2``
     - x2 = kT/C2 noise on each side
   * - Phi2
     - ``share``, ``step``
     - x = r x1 + (1 - r)(x2 + y2), where y2 is the summing node that the polarity switches give C2; vout moves by -/+ c (x - y2 - x2) / (1 + (1 + c)/A), and by the charge that the switches of a subtracting or an adding step leave at the output

The code is MSB-aligned: decision k sets bit 10 - k. With ideal parameters the model is an ideal quantiser (tests/test_model.py).

2. Parameters
-------------

The model bench simulates two decks through the run's header and cells (the extracted core and bias cell, every other block from its schematic), then builds the parameters as the table gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - G, transfer offset
     - benches/model_frontend.sp: two frames of PhiS and Phi_in, at vin = 0.4 V and at zero, through the real phase driver
   * - r, c, step charge
     - the same deck: frame A goes on through the nine steps of a conversion of 0.4 V (two subtracting, seven adding); frame B cuts Phi_in to half a cycle, and the output at the end of each Phi1 is fitted to A r^k + E by least squares, with one E for each polarity; the misfit is printed and must stay under 1 mV rms
   * - A
     - benches/model_loops.sp: the Phi2 loop of ota_loop, output over input at 1 Hz
   * - comparator offset
     - the preamplifier's output at the end of frame B over its gain, less the integrator's output
   * - decision noise
     - benches/model_loops.sp: .noise of the preamplifier's output in Phi2, 1 kHz to 1 GHz, with the OTA driving it, over the preamplifier's gain; an estimate, because ngspice has no periodic noise analysis
   * - Cvar, Cint, Coff, C1, C2, storage capacitor
     - the MIM devices in the run's netlist, drawn area at 2 fF/um^2, for kT/C only

kT/C noise is drawn from a fixed seed at each sampling event with its own weight: the input sample (2kT/Cvar), the Cint reset (2kT/Cint), the Coff sample (kT/Coff a side, which acts through every later step), the C1 charge (kT/C1 a side), each C2 reset (kT/C2 a side), each share switch opening (kT over C1 and C2 in series) and the comparator's storage capacitors (2kT/Cs). The OTA's own noise reaches the model only through the decision noise.

3. Results
----------

SNDR is taken from a coherent -1 dBFS tone of 163 cycles in 4,096 codes (994.9 Hz at 25 kS/s), unwindowed, and ENOB is (SNDR - 1.76)/6.02.

Without mismatch (``make sndr CORNER=...``, one run at each corner, runs/sndr.toml) the model gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - Halving error (%)
     - Step misfit (uV rms)
     - Decision noise (uV rms)
   * - tt_1v80_27c
     - 57.49
     - -0.051
     - 7.1
     - 295
   * - ss_1v62_0c
     - 57.83
     - -0.049
     - 6.7
     - 266
   * - ss_1v62_70c
     - 57.32
     - -0.046
     - 6.5
     - 306
   * - ff_1v98_0c
     - 57.48
     - -0.060
     - 8.4
     - 294
   * - ff_1v98_70c
     - 57.00
     - -0.055
     - 8.2
     - 333

With mismatch, the five samples of sndr_model at each corner give 56.17 to 57.72 dB in the CI run, the worst at ff_1v98_70c, sample 1, so sndr_model is met with 0.17 dB to spare. The thirty seeds of ``make linearity`` at tt_1v80_27c give 56.03 dB at the worst. The decision noise, the OTA's thermal noise at the integrator output as the preamplifier passes it, is the largest term after quantization: without it a sample at ff_1v98_70c gained 0.6 dB. The stretch row's 59 dB would need it, and the step charges, much smaller.

The thirty seeds of the longer run are in doc/linearity.rst (``make linearity``).

4. Agreement with the transistors
---------------------------------

At each corner and each input of model_agreement the model bench also converts the input on transistors with the extracted core, as the convert bench does, and prints the model's noiseless code less the transistor code. In the CI run the model's code equals the transistor code at 18 of the 25 points and differs by one code at the others: +1 at -0.70 V, which lies on a code edge, at every corner, and -1 at +10 mV (tt_1v80_27c and ff_1v98_70c) and at +0.75 V (ff_1v98_0c and ff_1v98_70c). model_agreement allows 2 LSB.

5. Planted fault
----------------

tests/faults/model_c2_small.patch draws both C2 units 22.12 um square instead of 22.2 um, inside the 1% on capacitor area that LVS allows, and its [[fault]] entry reruns sndr_model on the patched copy. In a patched copy at ff_1v98_70c the model bench read a halving error of +0.30% and gave 53.01 dB, against 57.00 dB (runs/sndr.toml). The first draft drew the units 22.0 um square, and LVS failed on their 1.8% smaller area.

6. How the step fit was found
-----------------------------

The first fits read the halving ratio from two or three steps, and gave ratio errors of -0.14% and step charges of up to 0.46 mV that no estimate explained ("damsac design failures", entries 35 and 38). Each step's output was read over its Phi2 alone while the next difference spanned a Phi1 as well, and steps driven three times in one direction took the output to -0.3 V, far from where a conversion works. Reading the nine steps of a real conversion at the end of each Phi1 fits the step equation to 3 to 13 uV rms at every corner and sample, and the ratio and charges come out of one least-squares fit.

7. What the model leaves out
----------------------------

The OTA's slewing and settling, its gain compression over the output swing, switch leakage and droop, the comparator's metastability and the latch's own offset (divided by the preamplifier's gain of about 70) are not modelled. The per-side halving ratios are not separated, since the fit reads the differential output, and the charge of a step is taken as the same at every step of its polarity.
