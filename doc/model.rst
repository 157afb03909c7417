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
     - x = r x1 + (1 - r)(x2 + y2), where y2 is the summing node that the polarity switches give C2; vout moves by -/+ c (x - y2 - x2) / (1 + (1 + c)/A), less the switches' charge of a subtracting or adding step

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
     - the same deck: three subtracting steps fit A r^k + E, so r = (s2 - s3)/(s1 - s2) is free of the switches' charge E; a fourth step adds and gives E for that polarity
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

Without mismatch (``make sndr CORNER=...``, one run at each corner) the model gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - Halving error (%)
     - Decision noise (uV rms)
   * - tt_1v80_27c
     - 57.66
     - -0.012
     - 295
   * - ss_1v62_0c
     - 57.95
     - -0.039
     - 266
   * - ss_1v62_70c
     - 57.37
     - -0.017
     - 306
   * - ff_1v98_0c
     - 57.73
     - -0.009
     - 294
   * - ff_1v98_70c
     - 57.22
     - -0.006
     - 333

With the five mismatch samples of sndr_model (a run of runs/sndr.toml with samples = 5 added, outside CI) the model gives 55.72 to 57.47 dB at tt_1v80_27c, 56.65 to 57.86 dB at ss_1v62_0c, 56.20 to 57.22 dB at ss_1v62_70c, 54.92 to 57.61 dB at ff_1v98_0c and 53.96 to 57.08 dB at ff_1v98_70c. sndr_model is therefore missed, and it stands in signoff/pending with this figure.

The samples that miss share one signature. Each step of the converter falls short by a fixed amount, 0.2 to 0.46 mV in both polarities, and the halving error rises to 0.09 to 0.15%. A step that falls short by 0.4 mV is a quarter of the last step, which puts DNL spikes of about 1 LSB at every 16th and 32nd code (doc/linearity.png). Nominal runs show 0.002 to 0.07 mV, so the shortfall comes from mismatch. A charge-injection mismatch of the minimum-size refsw switches gives about 5 uV by estimate, far less, and the cause is not yet found. A deliberate summing-node charge on a transistor conversion showed that an error stored on Coff does not grow by a full C2/Cint a step. It decays through C1 at each share, and the share equation above carries that.

The thirty seeds of the longer run are in doc/linearity.rst (``make linearity``).

4. Agreement with the transistors
---------------------------------

At each corner and each input of model_agreement the model bench also converts the input on transistors with the extracted core, as the convert bench does, and prints the model's noiseless code less the transistor code. A run at tt_1v80_27c and +0.4008 V gave 768 against 768 (``signoff sim signoff/damsac.toml model --corner tt_1v80_27c --samples 0 --at vin=0.4008``). CI's figures are in the README.

5. Planted fault
----------------

tests/faults/model_c2_small.patch draws both C2 units 22.12 um square instead of 22.2 um, inside the 1% on capacitor area that LVS allows. In a patched copy the model bench read a halving error of +0.34% and gave 53.26 dB at tt_1v80_27c, against 57.66 dB. The fault is not judged in CI yet, because sndr_model already fails without it (signoff/pending). The first draft drew the units 22.0 um square, and LVS failed on their 1.8% smaller area.

6. What the model leaves out
----------------------------

The OTA's slewing and settling, its gain compression over the output swing, switch leakage and droop, the comparator's metastability and the latch's own offset (divided by the preamplifier's gain of about 70) are not modelled. The per-side halving ratios are not separated, since the fit reads the differential output.
