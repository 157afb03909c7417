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
     - benches/model_frontend.sp: two frames of PhiS (three clock cycles, as the controller holds it) and Phi_in, at vin = 0.4 V and at zero, through the real phase driver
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

SNDR is taken from a coherent -1 dBFS tone of 163 cycles in 4,096 codes (994.9 Hz at 25 kS/s), unwindowed, and ENOB is (SNDR - 1.76)/6.02. The same run gives the SNDR at 10 and at 12 bits from the same parameters and noise.

Without mismatch, the five nominal model runs of the CI run (those of row halving_error, one at each corner, on the extracted core) give the figures below. ``make sndr CORNER=...`` (runs/sndr.toml) makes the same run at one corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR at 10 bits (dB)
     - SNDR at 12 bits (dB)
     - Halving error (%)
     - Step misfit (uV rms)
     - Decision noise (uV rms)
   * - tt_1v80_27c
     - 57.85
     - 59.95
     - -0.0052
     - 0.07
     - 258
   * - ss_1v62_0c
     - 57.99
     - 60.28
     - -0.0074
     - 0.06
     - 235
   * - ss_1v62_70c
     - 57.64
     - 59.55
     - -0.0038
     - 0.11
     - 266
   * - ff_1v98_0c
     - 58.03
     - 60.28
     - -0.0069
     - 0.13
     - 258
   * - ff_1v98_70c
     - 57.50
     - 59.37
     - -0.0023
     - 0.38
     - 290

With mismatch, the five samples of sndr_model at each corner give 57.10 to 58.15 dB at 10 bits in the CI run, the worst at ff_1v98_70c, sample 5, and 58.87 to 60.40 dB at 12 bits (row sndr12_model, 3 of 25 samples under its 59 dB). Thirty samples of the project's own draw at every corner (``make yield``, outside CI, "Model SNDR yield") give 56.80 to 58.38 dB at 10 bits and 58.40 to 60.63 dB at 12 bits. The thirty seeds of ``make linearity`` at tt_1v80_27c give 56.97 dB at the worst at 10 bits, a run made before the step-charge cure, and ``make linearity BITS=12`` 59.05 dB at 12 bits on the cure ("Model linearity at 10 bits" and "at 12 bits").

Before the repairs of design review findings 20 and 26 the nominal runs read a halving error of -0.046 to -0.060% and a decision noise of 266 to 333 uV, and gave 57.00 to 57.83 dB at 10 bits. The halving error was a coupling in the array, cut by a shield ("damsac design failures", entry 42). The decision noise, the OTA's thermal noise at the integrator output as the preamplifier passes it at the strobe, was cut by 15 fF on each preamplifier output, which narrows the preamplifier's noise bandwidth at the strobe while its time constant stays within 100 ns.

Error budget. tools/noise_budget.py splits the error of each nominal run into quantization, kT/C noise, decision noise and the static error of the fitted parameters (the halving error, the step charges and the offsets), each in uV rms at the integrator output and each as what it adds to quantization alone; the total is the model's. On the five nominal runs of the CI run (``tools/noise_budget.py`` with their run folders) it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits
     - Quantization
     - kT/C
     - Decision
     - Static
     - Total
     - SNDR (dB)
   * - tt_1v80_27c
     - 10
     - 452
     - 378
     - 253
     - 0
     - 646
     - 57.85
   * - tt_1v80_27c
     - 12
     - 113
     - 448
     - 230
     - 29
     - 507
     - 59.95
   * - ss_1v62_0c
     - 10
     - 452
     - 358
     - 236
     - 29
     - 636
     - 57.99
   * - ss_1v62_0c
     - 12
     - 113
     - 425
     - 216
     - 65
     - 488
     - 60.28
   * - ss_1v62_70c
     - 10
     - 452
     - 407
     - 260
     - 0
     - 662
     - 57.64
   * - ss_1v62_70c
     - 12
     - 113
     - 479
     - 237
     - 25
     - 531
     - 59.55
   * - ff_1v98_0c
     - 10
     - 452
     - 358
     - 253
     - 22
     - 633
     - 58.03
   * - ff_1v98_0c
     - 12
     - 113
     - 425
     - 230
     - 22
     - 488
     - 60.28
   * - ff_1v98_70c
     - 10
     - 452
     - 407
     - 284
     - 54
     - 673
     - 57.50
   * - ff_1v98_70c
     - 12
     - 113
     - 479
     - 254
     - 62
     - 542
     - 59.37

At 10 bits quantization is the largest term and kT/C the next. At 12 bits the kT/C noise of the 1 pF units (425 to 479 uV) is the largest term, and the decision noise the next (it adds 216 to 254 uV; its rms at the decision is 235 to 290 uV). The 12-bit SNDR that the noise allows was read from the model with each nominal run's capacitors, temperature and decision noise and no static error (the same tone and noise seed): 60.12 dB at tt_1v80_27c, 59.53 dB at ss_1v62_70c and 59.45 dB at ff_1v98_70c. A sample's static error (step charges and the random halving error, sigma 0.018%) takes it lower, which is why sndr12_model is recorded as out of reach (its four attempts are in doc/attempts/). With the decision noise set to 150 uV in the same runs, the 12-bit SNDR would rise by only 0.47 dB at tt_1v80_27c, 0.44 dB at ss_1v62_70c and 0.51 dB at ff_1v98_70c, since the kT/C noise remains; the 2.5 dB once estimated for that cut assumed a smaller kT/C term. More would need larger capacitor units.

4. Agreement with the transistors
---------------------------------

At each corner and each input of model_agreement the model bench also converts the input on transistors with the extracted core, as the convert bench does, and prints the model's noiseless code less the transistor code. In the CI run the model's code equals the transistor code at 23 of the 25 points and is one code off at ff_1v98_0c, +0.75 V, and ff_1v98_70c, -0.3508 V (model_agreement allows 2 LSB). At 12 bits (model12_agreement, tt_1v80_27c) the codes are equal at 0.01 and 0.4008 V and one code apart at -0.7, -0.3508 and +0.75 V, against a limit of 4 LSB.

5. Planted fault
----------------

tests/faults/model_c2_small.patch draws both C2 units 22.12 um square instead of 22.2 um, inside the 1% on capacitor area that LVS allows, and its [[fault]] entry reruns the row halving_error on the patched copy. In the CI run the model read a halving error of +0.343 to +0.349% at the five corners, against a limit of 0.025%, so the fault was caught. The first draft drew the units 22.0 um square, and LVS failed on their 1.8% smaller area. Before the halving_error row existed, the fault was aimed at sndr_model, and a patched copy at ff_1v98_70c gave 53.01 dB.

6. How the step fit was found
-----------------------------

The first fits read the halving ratio from two or three steps, and gave ratio errors of -0.14% and step charges of up to 0.46 mV that no estimate explained ("damsac design failures", entries 35 and 38). Each step's output was read over its Phi2 alone while the next difference spanned a Phi1 as well, and steps driven three times in one direction took the output to -0.3 V, far from where a conversion works. Reading the nine steps of a real conversion at the end of each Phi1 fits the step equation to 3 to 13 uV rms at every corner and sample, and the ratio and charges come out of one least-squares fit.

7. What the model leaves out
----------------------------

The OTA's slewing and settling, its gain compression over the output swing, switch leakage and droop, the comparator's metastability and the latch's own offset (divided by the preamplifier's gain of about 70) are not modelled. The per-side halving ratios are not separated, since the fit reads the differential output, and the charge of a step is taken as the same at every step of its polarity.
