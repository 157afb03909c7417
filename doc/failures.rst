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
   * - 10
     - After Cvar left the summing node, a plain `make typ` would have run twenty conversions instead of five.
     - The project's gain rows carry gain and vin in their own at lists, and signoff sim crosses a command-line vin with every row's other parameters.
     - make typ, make convert and make corners set gain and bits as well as vin, so each request is one run.
   * - 11
     - The phase-driver check failed to start at more than one corner ("never uses {vdd}").
     - The deck drove the phase driver from {dvdd} alone.
     - Its supply is {vdd}, which equals dvdd at every corner of the specification.
   * - 12
     - The phase driver's first hand-drawn schematic netlisted its delay stages and drivers as missing symbols.
     - xschem searches the kit's libraries, not the project's folder, for symbols named by file.
     - The make rules give xschem the project's xschem/ folder through XSCHEM_USER_LIBRARY_PATH.
   * - 13
     - Rendered to PNG with ImageMagick, the schematics lost every wire and most texts.
     - ImageMagick's own SVG reader ignores the style classes that xschem writes.
     - Schematics are rendered with rsvg-convert, or the classes inlined, for reading; make svg keeps the SVG.
   * - 14
     - The unity-gain loop bench found no crossing at any corner.
     - Its operating point had every node at 0 V, the OTA's other solution in unity gain, and the series injection source kept the loop closed at DC.
     - A .nodeset starts the OTA inputs and outputs at 0.9 V.
   * - 15
     - A phase margin of -273 degrees with 1e12 H hold inductors.
     - The unwrapped phase followed the hold network's LC resonance near 0.2 Hz, where the hold path dominates the loop.
     - 1e10 H, a wrapped phase with a -360 degree rule for loops already past -180 degrees, and the crossing searched above 1 kHz.
   * - 16
     - ota_loop at ff_1v98_70c needed true gmin stepping.
     - The charge-holding nodes are set only by leakage, and dynamic gmin stepping failed.
     - The operating point starts at vcm and converges directly.
   * - 17
     - The old gate break read the Phi2 loop's crossover 6 to 8% high, and its Phi2 load was 0.5 pF to vcm for the preamplifier.
     - The source that drove the gate removed the OTA's input capacitance from the Coff divider, and the real preamplifier load is a storage capacitor in series with a small gate.
     - The break sits outside the core at the Cint bottom plates with double injection (Middlebrook), exact under loading, and the Phi2 load is the project's own switch and preamplifier cells.
   * - 18
     - Transistors from Magic's generator extracted with nonsense sizes (L = 0.105).
     - magic::gencell_makecell does not switch to internal units as gencell_create does, and was called with units in microns.
     - The script switches to internal units around the call.
   * - 19
     - Guard rings of different heights placed edge to edge broke Magic's rules on subcell overlap and contact spacing.
     - Abutment merged ring contacts of neighbouring devices.
     - Rings stand 0.5 um apart, which still merges their n-wells.
   * - 20
     - LVS found the CMFB's degeneration nodes shorted (sb to rb, sa to ra).
     - Their metal2 tracks crossed each other's metal2 drops.
     - The drops rise in metal3.
   * - 21
     - LVS found extra devices on the core's zp and zn ports.
     - The core's zp and zn are the Cint bottom plates, and the OTA's internal Miller nodes had been wired to nets of the same names.
     - The Miller nodes are wired locally, and the OTA's internal nets that share a name with a core port are not labelled.
   * - 22
     - The CMFB's 300 um resistor chain extracted 1.3% short and failed LVS.
     - Magic extracts a two-leg snake 4 um shorter than its legs, and its generator leaves no metal on a snake's end contacts.
     - Each leg is 152 um, and the end contacts get their metal1 in the script.
   * - 23
     - LVS reported the cascode bias device's source reaching avdd only through the n-well.
     - Its own ring was contacted only underneath the device and stood apart from the rail.
     - A metal1 tie joins the ring to the rail.
   * - 24
     - A shield showed as connected in Magic and passed Magic's DRC, but floated in the GDS.
     - A via3 whose centre was off the 5 nm grid got no cut in the GDS.
     - Via centres are snapped to the grid before the cut is drawn.
   * - 25
     - The extraction coupled x1p to sump by 3.9 fF and y2n to sumn by 3.4 fF.
     - Neighbouring channel tracks, and Coff+'s bottom-plate strip facing C1+'s top plate.
     - A grounded track in each channel and metal4 shields between the centre columns; the couplings are now near 0.001 fF.
   * - 26
     - With the zero resistor near 25 um its foot shorted to the ground rail.
     - The resistor was placed from its head, so its foot moved with its length.
     - It is placed so that its foot stays clear of the rail at any length.
   * - 27
     - On the extracted core, +0.75 V converted to code 969 (-22.5 LSB) and -0.70 V to 83 (+19.5 LSB) at tt_1v80_27c, with the Phi-in transfer 4.7% short.
     - Magic's extraction added the metal4-to-metal3 overlap under each MIM top plate's metal4 sheet (about 48 fF a 1 pF unit) as a parasitic between the plates, although the top plate shields the two metals. Cint grew 4.8% against the undrawn Cvar.
     - Each MIM unit is drawn with the generator's plates but contacts its top plate through one short row of contacts at an edge, with metal4 over that row only. Each unit now couples its plates by 0.35 fF beyond the device.
   * - 28
     - The analog configuration judged ota_pm on the schematic only ("bias has no layout yet").
     - The loop bench needs the bias cell to bias the core, and signoff judges a row on the extraction only when every cell of its bench is drawn.
     - The bias cell is drawn in the same script and signed off beside the core, and the analog configuration's loop deck (ota_loop_core.sp) holds the core and the bias cell alone, with the closed Phi2 switches as wires.
   * - 29
     - On the extracted core, +0.75 V still converted 2.5 LSB low at tt_1v80_27c after the MIM contacts were mended.
     - The array's channel tracks ran each capacitor's two plate nets side by side (2.6 to 6.4 fF between them), and the ginp side line ran beside the sump one.
     - Every channel track has a grounded track on each side, a grounded line runs on the array axis, and ginp runs beside ground. Each pair now couples by 0.35 to 0.45 fF. The conversion did not move, so most of that error lay elsewhere (entry 31).
   * - 30
     - The unity-gain loop bench gave no crossing at any corner on the extracted core.
     - The extracted core settled in the all-zero operating point from every start, nodesets included.
     - The loop is closed through 1 uF above a few hertz, and each OTA input takes its DC from the opposite output with three quarters of vcm mixed in, which leaves no operating point at 0 V. The schematic's margin did not move (63.14 against 63.15 degrees at tt_1v80_27c).
   * - 31
     - On the extracted core the OTA's output common mode sat at 1.11 V in unity gain at tt_1v80_27c, the startup row read 999 us, and an offset sample read -63.5 LSB.
     - Wide devices are drawn as fingers, and each finger is extracted as a device of its own width. The kit's models are binned by width: at L = 2 a pfet_01v8_lvt finger of W = 5 carries 35% more per um than one W = 20 device in weak inversion, and an nfet_01v8 finger of W = 2.8 13% less than W = 5.6, so the CMFB diodes, the output devices and the output sinks lost their ratios to the stage-1 loads.
     - The CMFB diodes and the output pMOS are drawn as two fingers of W = 10, and the output sinks as one finger of W = 5.6, all in the flat part of the models. The common mode on the extracted core is now within 7.2 mV of the schematic's at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c, and start-up settles in 10.29 us at tt_1v80_27c.
   * - 32
     - The StrongARM kicked pre_p and pre_n to 2.43 V at tt_1v80_27c and 2.72 V at ff_1v98_0c at each falling strobe.
     - The reset pMOS pulled the nMOS pair's drains from 0 to avdd while the pair still conducted, the tail followed to 1.3 V, and the pair's channel charge went through its gates onto preamplifier outputs of about 15 fF. A side already at avdd could not pull down at all.
     - The latch takes a pfet_01v8_lvt input pair (design review finding 13). Extra capacitance on pre_p and pre_n (54 fF still peaked at 2.15 V and took the preamplifier's time constant to 110 ns), dropping the drain resets (2.21 V), strobe-driven compensation (2.11 to 2.25 V) and per-side switches above the pair (offset moved 100 mV by a 10 mV switch threshold shift) were tried and rejected.
   * - 33
     - In the new latch the pair's drains dipped to -0.24 V and an output NAND's stack node to -0.21 V.
     - Charge injection from the drain resets and the strobe, and the NAND's feedback device placed away from its output.
     - Minimum-width drain resets, a slower strobe inverter (L = 1), and the feedback gate next to each NAND's output.
   * - 34
     - The first model put a full C2/Cint of the summing-node error into every step, so the Coff sample's kT/C grew elevenfold by the last decision and the model gave 53.5 dB with kT/C alone.
     - The step equation left out that C2's bottom plate meets the summing node during the share, so the error is shared with C1 and decays from step to step. A transistor conversion with 0.5 fC put on each OTA input after PhiS showed the decay (residue errors growing by 0.6, 0.9, 0.5, 0.3 and 0.2 mV, not by a constant).
     - The share takes C2's bottom plate voltage into the charge balance of the X node (doc/model.rst, Section 1).
   * - 35
     - The model bench first read a halving error of -0.14% on the extracted core at tt_1v80_27c, against -0.015% from the halving bench, and with mismatch steps that fell short by up to 0.46 mV, so sndr_model missed 56 dB at ff_1v98_70c (53.96 dB).
     - The ratio was fitted from X1 and X2 over two steps of opposite polarity, and then from three output steps, each read over its Phi2 while the next difference also spanned a Phi1. The switches' charge, which differs with polarity and arrives partly as the step's switches open, read as a ratio error and a step charge, and three steps in one direction drove the output to -0.3 V, far from a conversion's residues. A leakage ramp was ruled out by reading the output during each Phi2.
     - Frame A now runs the nine steps of a conversion of 0.4 V, and the output at the end of each Phi1 is fitted to A r^k + E by least squares, with one E for each polarity. The misfit is 3 to 13 uV rms, the halving error -0.03 to -0.08%, and sndr_model is met (doc/model.rst).
   * - 36
     - ngspice's .noise gave no data in the model's loop deck, and a vector printed after a later analysis was missing.
     - A save list also restricts the noise analysis's own vectors, and each analysis makes a new current plot.
     - The loop deck saves nothing explicitly and prints each figure straight after its analysis.
   * - 37
     - The model's planted fault, both C2 units drawn 22.0 um square, failed LVS instead of moving the model's SNDR.
     - LVS compares a capacitor's area within 1%, and 22.0 um squares are 1.8% smaller.
     - The units are drawn 22.12 um square (0.72%), which passes LVS and moves the halving ratio to about 0.5018.
   * - 38
     - A deck run by hand from a model run's folder gave other mismatch draws than the same deck under signoff (out_a 0.39986 against 0.39994 V).
     - signoff points ngspice at its own .spiceinit (ngbehavior=hsa and others) through SPICE_USERINIT_DIR, and the plain ngspice uses none.
     - Runs by hand set SPICE_USERINIT_DIR to the run's spice folder under build/signoff/.
   * - 39
     - The conversion rows and the model bench took about 105 s and 70 s of CPU a run, which put CI near 40 minutes.
     - The default sparse solver.
     - The transient benches (convert, gain8, startup, model_frontend) use KLU, 1.6 times faster with the same codes and residues at tt_1v80_27c. The .noise deck keeps the default solver, which KLU would break.
   * - 40
     - With every node saved, a conversion at ff_1v98_70c and vin = +0.2 mV showed the preamplifier's nodes net3 and net4 at 2.32 V, 0.34 V above avdd, for about 0.2 ns as az opens at the end of PhiS. The earlier checks read pre_p and pre_n only.
     - net3 and net4 (between the storage gate, the first-stage drain and vcm) float in the non-overlap gap between az and conv, and the az switch's gate edge kicks them.
     - The vcm ties of the two nodes close on azb and az instead of conv and convb, so the nodes are held from the moment az opens. The inner switches open before the ties close, because the nodes sit at 1.0 to 1.45 V, below vcm plus both thresholds, so the held gates never see vcm. net3 now peaks at 1.78 V in the same run, and rows comparator_over and comparator_under hold every internal node of the preamplifier and latch within 0.2 V of the rails at every corner.
   * - 41
     - Once net3 and net4 were held, the comparator bench read strobe_b 0.19 V below avss at ss_1v62_0c, and net6 -0.198 V with comp +0.155 V above avdd, with comp unloaded as the controller's input bridge leaves it.
     - The strobe's fast edges couple through the strobe inverter onto strobe_b, and the SR latch's outputs and stack nodes carry only a few fF.
     - 10 fF on strobe_b and 6 fF on comp and on comp_b (small MIM). The worst internal node is now 0.08 V above avdd and 0.14 V below avss over the five corners.
   * - 42
     - The model's step fit read a halving error of -0.046 to -0.060% at every corner without mismatch, the halving bench -0.015%, with Cx1 - Cx2 at 0.00 fF.
     - The bottom plate of each C2 unit (y2) lay 1.9 um from the bottom plate of the Cint unit beside it (z), which follows an OTA output, and the extracted core coupled them by 0.715 fF. In an adding step that charge joins Cint's own, in a subtracting step the crossed switches put it on the other summing node, so every step carried a term of the same sign whatever the decision, and a subtracting step moved the output 0.14% more per unit of C2 charge than an adding one. The fit, with one A for both polarities, read it as a halving error. Removing the two coupling capacitors from a copy of the extracted cells took the fit from -0.052% to -0.005%.
     - A grounded metal3 line runs up every column gap of the array, 0.45 um from the bottom plate on one side and 1.39 um from the next capm on the other, so every centre unit sees the same pair of lines. The model reads -0.0016 to -0.0073% at the five corners, Cx1 - Cx2 stays 0.00 fF, and the polarity gain of the closed-loop halving bench falls from 0.163% to 0.016%. Turning Cint over, a wider column pitch and a compensating capacitor in refsw were rejected: the first adds the bottom plate's parasitic to the summing node, the second gains slowly and grows the core, and the third would be far below a MIM unit.
   * - 43
     - The halving bench read -0.0166% as the halving error.
     - It read X1 before the reference switch opened and X2 with the share switch still closed. The figure was the reference switch's opening charge on X1 (+0.12%) less the charge that the share switch draws as it closes (-0.14%) and returns as it opens, both gains of the whole reference rather than a ratio. A bench with the summing nodes held by sources also cannot see a polarity gain.
     - benches/halving.sp reads X1 after the reference switch opens and after the share switch opens. benches/halving_loop.sp closes the loop through the OTA and Cint with the polarity cross in place and prints the decay of each polarity and the polarity gain.
   * - 44
     - At ff_1v98_70c the avdd current over 50 ns windows reached 1.68 times its 14.1 uA mean, 3.2 times over 10 ns and 424 uA at its peak (supply_current bench), with the largest excursions at the decisions whose residues were smallest.
     - Each decision of the StrongARM draws 0.13 pC from avdd within about 10 ns, and up to 0.42 pC when its input is small and it regenerates slowly, with both branches conducting. A faster strobe inverter took the 50 ns peak only to 1.54 times, and a current-starved tail to 2.24 times, since it lengthened the regeneration.
     - The latch runs from its own node behind a kit resistor (res_high_po, about 35 kOhm) with 8 pF of MIM to avss, so each decision's charge reaches avdd spread over about a microsecond. The 50 ns peak falls to 1.11 times the mean at ff_1v98_70c and the latch's supply dips by at most 63 mV.
   * - 45
     - The bias cell drew 2.23 uA beside ibias at tt_1v80_27c against its 2 uA budget.
     - A second nMOS diode, fed by a copy of the pMOS reference, set nbias apart from the ibias pin, and carried the same 1.1 uA as the ibias diode.
     - nbias is taken from the ibias diode itself, whose size and current are those of the removed diode, so every nMOS mirror keeps its ratio. The bias cell draws 1.1 uA beside ibias and the supply power at tt_1v80_27c falls by 2 uW.
   * - 46
     - In the controller bench's first runs at 12 bits, codes at bits 13 and 15 came out one code low, the bench looped in reset after a release with clk high, and a fault run printed 936,172 FAIL lines (about 90 MB).
     - The bench's ideal codes used 10-bit code centres, which are exact 12-bit code edges. An unplanned-reset slot and an empty pin-event slot both held the half index -1 of the cycle before cycle 0. Every check of a wrong frame sequence printed a line.
     - 12-bit code centres for every frame, resets and pin events only at half indices of 0 or more, and only the first 1,000 FAIL lines are printed while every failure is still counted.
   * - 47
     - Over thirty mismatch samples at tt_1v80_27c the model's fitted step charge differed between the two polarities by 0.15 mV rms, and set to its mean it would have lifted the worst 10-bit SNDR from 56.6 to 57.6 dB. Frames of forced polarities on transistors showed every step of samples 110011 and 110028 short by a constant 0.13 to 0.19 mV, in both polarities and at every step size. A short of y2p to y2n, closed with p1 and opened one delay stage after it, helped at tt_1v80_27c and the fast corners, but at ss_1v62_0c and ss_1v62_70c two samples fell, one to 54.65 dB, and the subtracting step's charge spread twice as wide at ss_1v62_0c as at tt_1v80_27c (design review finding 33).
     - Each share meets the differential o between the summing nodes: C2's bottom plate lies on sump or on sumn by the step's sign, so each share leaves about o/2 of error with that sign. Read on sample 4 with its mismatch in transistor decks of one conversion, X1 carried +0.03 and +0.06 mV after subtracting shares and -0.08 mV after an adding one. o is left by the mismatched channel charge of the unity-gain switches as PhiS ends (with them ideal, the sample's polarity difference fell from 0.202 to 0.119 mV at tt_1v80_27c) and of the refsw switches (all ideal, 0.132 mV), and, at the slow corners most, by the model bench's short PhiS, which ended with the OTA's common mode still settling (entry 49). The first reading, which ruled out an offset between the summing nodes because it would not follow the step's sign, was wrong, since the cross decides which node C2 meets. The short was not lost to its gap: in the sample that fell to 54.65 dB the short opened 19.9 ns after the resets and the share closed 6.6 ns after it, with y2p - y2n at -0.05 mV, and the sample carried +0.56 mV between the summing nodes. Each sample's mismatch is drawn device by device, so the short's two new devices gave every sample a new draw, and the sample that fell was not the part that had passed before.
     - The refsw switches are sized for the rate-11 clock (entries 51 and 52), the short closes with p1 and opens on a late fall of Phi1 (p1l), the share closes one delay stage after the short opens at every corner (phasedrv_check: 4.94 to 13.89 ns from the resets to the short, 5.69 to 15.92 ns from the short to the share), and the model bench holds PhiS for the controller's three cycles. Over thirty samples of the seed-11 draw at every corner (``make yield``) the polarity difference has a sigma of 0.081 mV at ss_1v62_0c and 0.102 mV at tt_1v80_27c, the lowest 10-bit SNDR rose from 56.13 to 56.80 dB, 2 of 150 samples stay under 57 dB against 13, and ss_1v62_0c is the best corner (57.75 dB). The rest of the charge is the switches' mismatch at the summing nodes, and the rows subtract_charge, add_charge and polarity_charge stay unmet with three recorded attempts ("Step charge", attempts 1 to 3).
   * - 48
     - The first CI run with the 12-bit rows took 35.3 minutes on 8 cores, over the 30 minutes that CI is given: 22.6 minutes for the rows and 10.5 for the planted faults.
     - The 25 conversions of codes12_corners and the 12-bit transistor conversions of model12_agreement added about 40 minutes of CPU time, and each startup fault reruns its five corners one after another, about 2 minutes each.
     - The convert and gain8 benches run at reltol 3e-4 with a 25 ns step ceiling, which moved every residue of the five 12-bit conversions at tt_1v80_27c by 1 uV or less and left the codes the same, and the startup bench at reltol 1e-3, which left its first code and common mode the same. The model's step fit keeps reltol 1e-4, since at 3e-4 its halving error moved by up to 0.0012%. The next CI run took 24.0 minutes, with the same verdicts and every row's worst figure the same.
   * - 49
     - With the reference switches resized, the fitted step charges of one sample moved by up to 0.17 mV with the time at which the model bench ended PhiS, and the OTA's output common mode was still moving at that time (-77 mV, then -46 mV from vcm).
     - benches/model_frontend.sp held PhiS for 2 us with a 0.5 us preset, while the controller holds it for three cycles (7.5 us) with a 1.25 us preset. The unity-gain switches opened on an OTA whose common mode had not settled, and the Coff current through the se switches and the common-mode-to-differential conversion of the loop left up to 0.17 mV between the summing nodes, which each share turns into a step charge (entry 47).
     - The bench takes the controller's PhiS: 7.5 us, the preset for 1.25 us and unity gain from 1.25 us. Over the 25 samples of sndr_model with the new switches, the largest difference between the polarities' step charges fell from 0.348 to 0.212 mV and the lowest 10-bit SNDR rose from 56.94 to 57.10 dB. On the circuit before the cure, the longer PhiS alone took the sigma of the subtracting step's charge over thirty samples of a seed-23 draw at ss_1v62_0c from 0.137 to 0.055 mV, close to the 0.070 mV of the same draw at tt_1v80_27c, and that draw's lowest 10-bit SNDR from 56.11 to 57.40 dB. The wider spread at the slow corner (design review finding 33) was the bench's, since the controller never ends PhiS that early.
   * - 50
     - At the rate-11 period of 0.59 us, the halving bench's three shares in a row read up to +0.028% at ss_1v62_0c on the last share and less on the first, with every switch already wide enough to settle.
     - Each share carries a fixed charge from its switches, and as X1 halves from share to share, that charge grows as a fraction of the voltage. A ratio taken share by share mixes the two.
     - The bench fits x_k = r x_(k-1) + e over the three shares by least squares and prints the error of r as halving_error_pct and e as share_offset_mv. A C2 reset left unfinished carries part of the last voltage and so still shows in r. The fitted error is -0.007 to +0.015% at the five corners.
   * - 51
     - With the minimum refsw switches, the halving bench at a 0.59 us period read +0.147% on the second share at ss_1v62_0c.
     - At ss_1v62_0c a minimum transmission gate at 0.9 V measures about 26 kOhm, so C2 resets through 52 kOhm with a time constant of 52 ns. Phi1 at a 1.7 MHz clock leaves about five time constants, and part of C2's last voltage is carried into the next share.
     - The C2 resets and the reference switch are twice the minimum (12.4 kOhm each at 0.9 V at ss_1v62_0c, 25 ns for the reset). The share and the polarity cross stay at the minimum (26 ns for C1 in series with C2), since their channel charge grows with their width (entry 52). The fitted halving error at 0.59 us is within 0.015% at every corner (halving_rate11).
   * - 52
     - Three other sizings of refsw were rejected on the model bench without mismatch: resets three times and share and cross twice the minimum gave step charges of -0.044 and +0.055 mV at ff_1v98_70c, and removing the Y2 resets or replacing the X2 and Y2 resets by shorts of each plate pair gave halving errors of 0.11 to 0.22% and step misfits of 17 to 37 uV. Two trials left the step charge almost as it was: the polarity cross moved to the X side (0.348 to 0.294 mV in the worst sample) and se switches four times wider (no change with the longer PhiS).
     - The wider share and cross add channel charge of their own, and a C2 that is not returned to vcm carries its common-mode charge into the next share. The cross on either side meets the same difference between the summing nodes (entry 47).
     - Resets and reference switch twice the minimum, share and cross at the minimum, the Y2 resets kept (entry 51). The trials were reverted.
   * - 53
     - The first planted fault for the new Phi2 release, which took the delay gate's enable from p1b in place of p1lb, was not caught: the gap from the short's opening to the share's closing fell only from 9.22 to 8.84 ns at tt_1v80_27c.
     - Phi2's rise is set mostly by its own two delay stages, which at tt_1v80_27c end after p1lb rises, so an enable taken from the earlier p1b moved the share's closing by only 0.4 ns and left the gap far inside the row.
     - The fault in tests/faults/reset_short_gap.patch takes the short's gate from the controller's c_p1 instead of the delayed p1_late, a slip that leaves the short closing and opening with the resets. The reset_short_gap row reads 0 ns at every corner on it, and the fault's run fails that row.
   * - 54
     - After the step-charge cure, the 12-bit ramp at thirty seeds (``make linearity BITS=12``) had missing codes at 17 of 30 seeds (54 codes) against 3 seeds (12 codes) before, while its largest DNL fell from +6.20 to +3.81 LSB and its lowest SNDR rose from 58.17 to 59.05 dB.
     - Before the cure the difference between the polarities' step charges was positive at most seeds, and a positive difference widens the codes at the major transitions. Centred near zero, with a sigma of about 0.1 mV, it now narrows them at about half the seeds: every seed whose subtracting step carries 0.02 mV or more less than the adding step has missing codes (9 of 9), 6 of the 11 seeds within 0.02 mV of zero have some, and 2 of the 10 above it.
     - Open. The 12-bit aim of no missing code needs the difference held well inside the 0.02 mV of polarity_charge at every seed, which the present reference path does not reach ("Step charge", attempt 3). It stays in signoff/pending with its best figures.
   * - 55
     - With the reference switch twice the minimum, the 12-bit conversions at tt_1v80_27c moved by up to 2 codes at the ends of the range (258 in place of 256 at -0.7 V), and at ff_1v98_70c the 10-bit codes at +0.75 and -0.7 V came out one code nearer mid-scale, all within the rows' limits.
     - The reference switch leaves its channel charge on X1 as it opens, and the wider switch leaves more. At 1.3 V (x1p) the gate's pMOS holds most of the channel and at 0.5 V (x1n) its nMOS, so the two plates get charge of opposite sign and the reference widens: over thirty seeds at tt_1v80_27c the closed-loop halving bench reads x1p at 1.3014 V and x1n at 0.49946 V after the switch opens. The halving bench reads X1 after the switch opens at 0.80193 V at tt_1v80_27c and 0.80250 V at ff_1v98_70c, against 0.80098 and 0.80127 V with the minimum switch: 0.12 to 0.15% more reference. The 12-bit end codes of the conversion rows put the converter's gain lower by about 0.13% at tt_1v80_27c and 0.24% at ff_1v98_70c, so the reference accounts for most of it at tt_1v80_27c and about two thirds at ff_1v98_70c, and the rest was not traced.
     - Kept for now. It is a gain error common to every step, 0.24% of full scale at the most against the 1.5% of gain8_error, and the switch must be this wide to charge C1 within a tenth of Phi1 at the rate-11 clock and to load X1 as the X2 reset loads X2 (entry 51). The conversion rows hold it at every corner, but at 12 bits and +0.75 V the code is now 3.5 LSB low at tt_1v80_27c against the 6 LSB of codes12_typ and 5.5 LSB low at ff_1v98_70c against the 12 LSB of codes12_corners. Half-size dummy switches on X1, with matching ones on X2, would cancel most of the charge and were not tried.
   * - 56
     - Over thirty mismatch seeds at ss_1v62_0c the latch's NAND stack node net6 reached -0.190 V, 10 mV inside comparator_under.
     - net6 floats when M19 turns off while M18 is already off, and M19's channel charge lands on the node's 1.8 fF (read by injecting a known charge into the node alone).
     - 2.8 fF of MIM at the kit's minimum width (capm.1, 1 um) on each stack node, C12 and C13. Over thirty seeds at every corner (runs/comparator.toml, seed 7) the stack nodes stay above -0.102 V, and at ss_1v62_0c, seed 70001, net6 goes to -0.060 V against -0.130 V without the capacitor. The kit's Magic generator draws MIM no narrower than 2 um, so these two, like C2 and C3 of the latch, are to be drawn by hand.
   * - 57
     - After offset storage the whole comparator decides +1 mV wrong at 3 of 30 seeds (70007, 70028 and 70029) at every corner, with a residual offset of 1.19 to 1.56 mV against the 1 mV that it must resolve.
     - The preamplifier's output is already of the wrong sign at +1 mV at those seeds (-5 to -31 mV). Worked out from its own outputs at tt_1v80_27c, the preamplifier's offset left after storage is 1.08 to 1.13 mV at those seeds, and the latch adds about 0.1 mV referred to the input.
     - Open. The cure lies in the preamplifier's offset storage, which was not changed. It stays in signoff/pending, with comparator_decisions and comparator_offset judged over five samples at every corner.
   * - 58
     - The first CI run of the step-charge cure stopped at make datasheet, which found no source for the latch_check bench, and took 29.8 minutes on 8 cores, at the edge of the 30 minutes that CI is given. The comparator rows over five samples had run at tt_1v80_27c alone.
     - tools/datasheet.py had no entry for latch_check, nor for the halving and phasedrv_check benches that the new rows read. A sampled row without a corners list runs at the typical corner only. The planted start-up faults reran the startup row's five corners one after another, 7 to 8 minutes, the longest of the faults, and the model bench's longer PhiS (entry 49) made every model run longer.
     - The three benches are in the datasheet's sources, the comparator rows name every corner, and a row startup_slow holds the startup figure at ss_1v62_0c alone, where both start-up faults fail (999 us), so each fault reruns one corner. At tt_1v80_27c the swapped bias lines still start up in 11.5 us, so that corner would not have caught startup_bias_swap.
