# damsac

damsac is a 10-bit fully differential switched-capacitor successive-approximation ADC for one electrode channel of a biopotential sensor chip on SKY130 (sky130A, 1.8 V). It converts at 25 kS/s from a 400 kHz clock, 16 cycles a conversion, on a full scale of ±0.8 V differential at 0.9 V common mode (1 LSB = 1.5625 mV at gain ×1), with an input gain of ×1 to ×8 and 6 to 10 bits. A 12-bit mode converts at 23.5 kS/s in 17 cycles. There is no capacitor DAC: one integrator holds the residue, and a C1/C2 charge-sharing divider halves the reference at every step, so the supply current is smooth and the converter is nearly blind to top-plate parasitics.

The OTA, its CMFB, the C1, C2, Cint and Coff capacitors and the bias cell are drawn in layout (layout/core.tcl) and signed off extracted. The other blocks are hand-drawn xschem schematics. A Python model, fed by block simulations of the extracted core at each corner, gives the SNDR and linearity figures; the controller has a self-checking Verilator testbench, an Icarus reset test and a routed OpenROAD layout on sky130_fd_sc_hd.

```
              gain[2:0]                     vrefp vrefn vcm
                 |                                |
 vinp --+   +----v------+                  +------v------+
        +-->|  sampler  |--- sump/sumn --->|    refsw    |  C1, C2 (caparray)
 vinn --+   |  Cvar x8  |        |         |  X1, X2, +- |
            +-----------+        |         +-------------+
                                 v
                  +-----------------------------+
                  |  core: ota + cmfb, intsw    |  Cint, Coff (caparray)
                  |  two-stage Miller, preset   |
                  +-----------------------------+
                                 | outp/outn
                                 v
                  +-----------+     +-----------+
                  |  preamp   |---->|   latch   |--- comp ---+
                  +-----------+     +-----------+            |
 ibias --> bias --> pbias (nbias is the ibias diode)         v
 clk, rst_n, bits[3:0] -------------------------------> damsac_ctrl --> code[11:0], valid
                          phasedrv <-- phases <-------------+
                             |
                             +--> switch phases of sampler, refsw, intsw, preamp, latch
```

## Results

The figures below come from `signoff run` on signoff/damsac.toml and signoff/core.toml as `make test` runs them, on a clean clone with .ci/run ("CI run") of the commit before this one, which differs from it only in documents (this README's results and CPU times, the datasheet that the run wrote, and notes in doc/ that quote the run) (a fresh clone of main beside shared/), unless a row names another run. The core (OTA, CMFB, capacitor array) and the bias cell are simulated from their extracted layout (capacitance only); every other block is simulated from its schematic with estimated wire loads. Limits are those of the specification; rows marked "own" are the project's. 10-bit figures are in 10-bit LSBs, 12-bit figures in 12-bit LSBs.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| codes_typ | ±3 LSB, five inputs | -0.50 to +0.50 LSB (codes 64, 287, 518, 768, 991, each within half an LSB of the ideal transfer; -0.7 V lies on a code edge) | tt_1v80_27c | extracted core | CI run; also `make typ` |
| codes_corners | ±6 LSB, five inputs | -1.50 to +1.50 LSB (worst ff_1v98_0c and ff_1v98_70c: 990 at +0.75 V, 767 at +0.4008 V and, at ff_1v98_70c, 65 at -0.7 V; the other corners give the codes of codes_typ) | all five corners | extracted core | CI run |
| offset_mismatch | ±5 LSB at 0 V | -1.5 to +1.5 LSB over 10 fixed-seed samples | tt_1v80_27c | extracted core | CI run |
| gain8_error | ±1.5 % FS | -0.39 to -0.28 % FS (worst ss_1v62_70c) | all five corners | extracted core | CI run |
| power_typ | ≤ 32 µW | 24.97 µW | tt_1v80_27c | extracted core | CI run |
| power_stretch | ≤ 20 µW (stretch) | 24.97 µW, missed | tt_1v80_27c | extracted core | CI run |
| ota_pm | ≥ 55° | 77.1° to 88.0° (worst ff_1v98_70c) with the switch and preamplifier cells around the core | all five corners | extracted core | CI run (damsac.toml) |
| ota_pm (core.toml) | ≥ 55° | 78.4° to 88.8° (worst ff_1v98_70c), the core and bias cell alone | all five corners | extracted core and bias | CI run (core.toml) |
| ota_pm_sampling | ≥ 45° | 53.5° to 65.8° (worst ff_1v98_70c) | all five corners | extracted core | CI run |
| cmfb_pm | ≥ 45° at vdiff 0 and 0.8 V | 82.4° to 88.0° (worst ff_1v98_70c, 0 V) | all five corners | schematic (the loop opens inside the core) | CI run |
| preamp_pm | ≥ 45° | 92.5° to 104.5° | all five corners | schematic | CI run |
| startup | ≤ 20 µs | 10.20 to 10.37 µs; first valid code 518 at +10 mV at every corner | all five corners | extracted core | CI run |
| startup_slow (own) | ≤ 20 µs | 10.37 µs, the startup figure at one corner, which the planted start-up faults rerun | ss_1v62_0c | extracted core | CI run |
| gain2_codes_typ, gain4_codes_typ, gain8_codes_typ (own) | ±3 LSB | -0.18, -1.02, -1.24 LSB | tt_1v80_27c | extracted core | CI run |
| gain2_codes_slow, gain4_codes_slow, gain8_codes_slow (own) | ±6 LSB | -0.66, -0.90, -1.24 LSB | ss_1v62_70c | extracted core | CI run |
| comparator_over (own) | ≤ 0.2 V above avdd | 0.068 to 0.095 V (worst ff_1v98_0c, sample 3), every node of the preamplifier and latch | all five corners, 5 mismatch samples each | schematic | CI run |
| comparator_under (own) | ≥ -0.2 V below avss | -0.079 to -0.143 V (worst tt_1v80_27c, sample 4) | all five corners, 5 mismatch samples each | schematic | CI run |
| halving_error (own) | ±0.025 % | -0.0023 to -0.0074 % (worst ss_1v62_0c) | all five corners, without mismatch | model, from block simulations of the extracted core | CI run |
| halving_rate11 (own) | ±0.025 % | -0.0073 to +0.0148 % (worst ss_1v62_70c), three shares in a row at a 0.59 µs period | all five corners | extracted core | CI run |
| subtract_charge, add_charge (own) | ±0.05 mV | -0.056 to +0.165 mV (worst ff_1v98_0c, sample 4) and -0.046 to +0.150 mV (worst ff_1v98_70c, sample 5), missed at 12 and 5 of 25 samples. Out of reach with today's reference path, three attempts recorded (doc/attempts/) | all five corners, 5 mismatch samples each | model | CI run |
| polarity_charge (own) | ±0.02 mV | -0.075 to +0.212 mV (worst ff_1v98_0c, sample 4), missed at 17 of 25 samples; -0.049 to +0.039 mV without mismatch. Out of reach, as above | all five corners, 5 mismatch samples each | model | CI run |
| phase_gap_min, phase_gap_max (own) | ≥ 3 ns, ≤ 30 ns | 4.39 ns (ff_1v98_0c) to 28.03 ns (ss_1v62_70c), every non-overlap gap of the phase driver | all five corners | schematic | CI run |
| reset_short_gap, short_share_gap (own) | 3 to 30 ns | 4.94 to 13.88 ns and 5.69 to 15.92 ns (worst ff_1v98_0c) | all five corners | schematic | CI run |
| comparator_stack (own) | ≥ -0.15 V | -0.050 to -0.092 V (worst ff_1v98_70c, sample 2) | all five corners, 5 mismatch samples each | schematic | CI run |
| comparator_decisions, comparator_offset (own) | 0 wrong at ±1 mV and ±0.4 V; ±3.9 mV | 0 wrong; -0.31 to +0.31 mV after offset storage. Over thirty seeds 3 of 30 decide wrong (signoff/pending) | all five corners, 5 mismatch samples each | schematic | CI run |
| latch_errors, latch_decision (own) | 0 wrong at 1 mV; ≤ 100 ns | 0; 17.7 to 21.2 ns (slowest ss_1v62_0c) | all five corners | schematic | CI run |
| codes12_typ (own) | ±6 LSB at 12 bits, five inputs | -3.50 to +2.50 LSB (codes 258, 1150, 2073, 3072, 3964; the wider reference switch lowers the gain, "damsac design failures", entry 55) | tt_1v80_27c | extracted core | CI run; also `make typ` |
| codes12_corners (own) | ±12 LSB at 12 bits, five inputs | -5.50 to +4.50 LSB (worst ff_1v98_70c, 3962 at +0.75 V and 260 at -0.7 V) | all five corners | extracted core | CI run |
| core DRC, LVS | 0 errors, match | 0 errors (KLayout deck and Magic's full rules), match for core and bias | | layout | CI run (core.toml) |
| sndr_model | ≥ 56 dB | 57.10 to 58.15 dB (worst ff_1v98_70c, sample 5); 57.50 to 58.03 dB without mismatch (halving_error's runs, doc/model.rst) | all five corners, 5 mismatch samples each | model, from block simulations of the extracted core | CI run |
| sndr_stretch | ≥ 59 dB (stretch) | 57.10 to 58.15 dB, missed | all five corners, 5 mismatch samples each | model | CI run |
| sndr12_model (own) | ≥ 59 dB at 12 bits | 58.87 to 60.40 dB (worst ff_1v98_70c, sample 4), missed at 3 of 25 samples; 59.37 to 60.28 dB without mismatch. Out of reach with 1 pF units, four attempts recorded (doc/attempts/) | all five corners, 5 mismatch samples each | model | CI run |
| model_agreement | ±2 LSB, five inputs | 0 to +1 LSB: the model's code equals the transistor code at 23 of 25 points (+1 at ff_1v98_0c, +0.75 V and ff_1v98_70c, -0.3508 V) | all five corners | model against the extracted core on transistors | CI run |
| model12_agreement (own) | ±4 LSB at 12 bits, five inputs | 0 to +1 LSB (+1 at -0.7, -0.3508 and +0.75 V) | tt_1v80_27c | model against the extracted core on transistors | CI run |
| ctrl_bench | 0 failures | 0 (8,447,774 checks, 15,191 conversions at 6 to 12 bits, 8 mid-frame resets, bits changed in every half cycle of a frame) | | RTL in Verilator | CI run |
| ctrl_reset | 0 unknown outputs | 0 | | RTL in Icarus | CI run |
| flow_violations | 0 | 0 (routing DRC, antenna, unrouted nets) | | routed layout | CI run |
| flow_setup_slow, flow_hold_slow | slack ≥ 0 ns | setup 747.28 ns, hold 0.475 ns | ss_100C_1v60 Liberty, 5% derate | routed layout, extracted | CI run |
| flow_setup_fast, flow_hold_fast | slack ≥ 0 ns | setup 749.08 ns, hold 0.181 ns | ff_n40C_1v95 Liberty, 5% derate | routed layout, extracted | CI run |

Outside CI, from the model with block simulations of the extracted core: thirty mismatch seeds at tt_1v80_27c (`make linearity`, doc/linearity.rst) give INL -0.89 to +0.96 LSB, DNL -0.34 to +1.24 LSB, no missing codes and 56.97 dB at the worst seed at 10 bits; at 12 bits (`make linearity BITS=12`, doc/linearity12.rst, on the design with the step-charge cure) INL -6.46 to +6.67 LSB, DNL -1.00 to +3.81 LSB, missing codes at 17 of 30 seeds and 59.05 to 60.25 dB, against INL -6.23 to +4.66 LSB, DNL up to +6.20 LSB, missing codes at 3 of 30 seeds and 58.17 to 60.11 dB before the cure. The 12-bit DNL follows the difference between the step charges of the two polarities, read from each seed's fitted parameters: a subtracting step that carries more than the adding one widens the codes at the major transitions, one that carries less narrows them, and every seed whose difference is below -0.02 mV has missing codes. Before the cure the difference was positive at most seeds, so the codes were wide; centred near zero, with a sigma of about 0.1 mV, it now leaves missing codes at more seeds, and the 12-bit aim of no missing code stays open in signoff/pending ("damsac design failures", entries 47 and 54). The random part of the halving error over the thirty seeds of the 12-bit run has a sigma of 0.016 %.

Mismatch at the worst corners, outside CI (doc/corners.rst, Section 5): thirty seeds of the 12-bit conversion at ff_1v98_0c and +0.75 V give -8.5 to -1.5 LSB at 12 bits on the extracted core, against -3.5 to +3.5 LSB before the step-charge cure, since the wider reference switch lowers the converter's gain, by about 0.13 % at tt_1v80_27c and 0.24 % at ff_1v98_70c ("damsac design failures", entry 55). Thirty seeds of the comparator bench at every corner (runs/comparator.toml, schematic) keep every node of the preamplifier and latch within +0.094 V above avdd and -0.162 V below avss, and the latch's stack nodes above -0.102 V. After offset storage the whole comparator resolves ±1 mV at 27 of 30 seeds; three seeds keep 1.19 to 1.56 mV of the preamplifier's offset, which stands in signoff/pending.

SNDR yield, outside CI (`make yield`, runs/yield.toml, seed 11: thirty mismatch samples of the project's own draw at every corner, model; doc/yield.rst). Before the repairs of design review findings 19 to 22 and 26, a draw of thirty samples at ff_1v98_70c in the design review gave two samples below 56 dB (54.82 and 55.79 dB), and this draw gave 56.00 dB at its lowest there. With the design of this commit, which carries the step-charge cure, the 10-bit SNDR is 56.80 to 58.38 dB over the 150 samples, lowest at ff_1v98_70c, and the 12-bit SNDR 58.40 to 60.63 dB. Every sample reaches 56 dB, and 2 of 150 fall short of 57 dB, the 1 dB of margin that the design aims at (13 of 150 before the cure, lowest 56.13 dB), so that margin stays open in signoff/pending. A second draw of thirty (seed 23) at ss_1v62_0c, where another draw had put a sample at 55.44 dB, gives 57.55 to 58.37 dB at 10 bits and 59.37 to 60.66 dB at 12 bits, against 56.11 to 58.25 and 56.86 to 60.57 dB on the design before the cure; and at tt_1v80_27c 57.45 to 58.11 and 59.23 to 60.15 dB (`signoff sim runs/yield.toml model --corner C --samples 30 --seed 23`). Much of the loss at ss_1v62_0c was the model bench's own: it ended ΦS after 2 µs, with the OTA's common mode still settling, while the controller holds ΦS for 7.5 µs. With only the bench corrected, the design before the cure gives 57.40 dB at ss_1v62_0c and 56.96 dB at tt_1v80_27c at its lowest on the seed-23 draw ("damsac design failures", entry 49).

Other figures of the same CI run: OTA open-loop gain 79.6 to 80.5 dB and GBW 2.43 MHz (ss_1v62_70c) to 4.66 MHz (ff_1v98_0c), core supply 9.45 to 10.02 µA (ota_loop bench, extracted core; like every bench, it drives ibias with 1 µA and 10 MΩ beside it, which put 1.12 µA into the pin at tt_1v80_27c in the power_blocks run (by hand, outside CI, extracted core; datasheet Section 5.4), and the GBW and the core supply scale with that current); the output common mode at the end of ΦS in the first two frames after start-up 0.900 to 0.903 V (startup bench); in every conversion the comparator inputs pre_p and pre_n stay between 0.876 V and 1.988 V (avdd 1.98 V at ff), and the reference share leaves at most 7.0 µV between X1 and X2 at the end of the first Φ2 (convert bench). The extracted core carries 9.10 fF on x1p and x2p and 9.81 fF on x1n and x2n (Cx1 - Cx2 = 0.00 fF), 34.76 and 33.20 fF on sump and sumn, and 29.17 and 28.91 fF on outp and outn (tools/pexcaps.py on the CI run's extracted core, as `make pex` prints them). The model without mismatch, from the five nominal runs of halving_error: decision noise 235 to 290 µV rms (the highest at ff_1v98_70c), and a 12-bit SNDR of 59.37 to 60.28 dB; its error budget is in "damsac converter model", Section 3. The supply current over one conversion is in the datasheet (`make supply`, outside CI): its 50 ns peak is 1.11 times the mean at tt_1v80_27c and ff_1v98_70c.

The conversion rows judge the first frame after reset. The convert and gain8 benches start from the converter's operating point with reset released at 1 µs, so the first frame already runs on settled bias, common mode and references; the controller marks that frame invalid only because after a real power-up it may not be. Reading it keeps a run to one frame. The frame that follows a real power-up is judged by the startup row, which ramps the supplies from 0 V and requires the first valid code (the second frame) to be within 6 LSB, and by gain8's second frame.

CPU time. The whole CI run (.ci/run on a clean clone beside shared/, with an empty HOME) took 26.1 minutes on 8 cores: 22.5 minutes for the rows of signoff/damsac.toml, 3.0 minutes for its six planted faults, which signoff runs side by side, each fault's runs one after another, and under a minute for signoff/core.toml. ngspice's analysis time of each run of that CI run (`make runtimes`, from the run logs): convert 41.9 to 85.6 s (median 55.1 s, 56 nominal runs, 10 and 12 bits) and 43.1 to 68.2 s for the 10 mismatch samples (median 51.1 s), gain8 91 to 126 s, startup 71 to 109 s. The CI run before it, of the same design with the comparator rows at the typical corner alone and the start-up faults rerunning all five corners, took 29.8 minutes (faults 8.0 minutes) and stopped at the datasheet ("damsac design failures", entry 58); the design before the step-charge cure took 23.9 to 24.6 minutes. The new rows' runs (the comparator over five samples at every corner with its offset search, the halving bench at the rate-11 period) and the model bench's longer PhiS (entry 49) add to it, and the share of each was not measured. The transient benches use the KLU solver, 1.6 times faster than ngspice's default with the same codes (entry 39); at reltol 3e-4 and a 25 ns ceiling every residue of the five 12-bit conversions at tt_1v80_27c moved by 1 µV or less against reltol 1e-4 and 10 ns, and the startup bench at reltol 1e-3 gave the same first code and common mode (entry 48). The model's step fit keeps reltol 1e-4, since at 3e-4 its halving error moved by up to 0.0012 %.

Open items stand in signoff/pending, which CI prints. Every row of the specification is met but the two stretch rows (power_stretch and sndr_stretch), which gate nothing, and every planted fault is caught. Of the project's own rows, four are missed and recorded as out of reach, each with its attempts in doc/attempts/: sndr12_model, since at ff_1v98_70c the kT/C noise of the 1 pF units and the decision noise leave about 59.5 dB before any static error ("damsac converter model", Section 3; four attempts), and subtract_charge, add_charge and polarity_charge, since what remains of the step charge is the switches' mismatch at the summing nodes, which the present reference path carries into every share (three attempts). The list also holds figures that no CI row sees over its few samples or corners: the 1 dB margin of the 10-bit SNDR yield above, the 12-bit linearity aim, the comparator's offset after storage at 3 of 30 seeds, the voltage across comparator devices at ff_1v98_0c, and the rate-11 halving error at the ff_1v62_70c crossing. The next work is there too: the switched bias (rate[1:0]) and the drawing of the rest of the IP into one macro. The stretch rows are printed by every run and are not listed there.

## Layout

The drawn core is 205 × 177 µm (core.area_um2 = 36,288 µm²), with the bias cell beside it (bias.area_um2 = 99.3 µm²). The eight capacitor units share one centroid inside a ring of sixteen dummies, each pair's + and − units on a diagonal; every channel track of the array runs between grounded tracks, so X1 and X2 carry equal wiring (Cx1 − Cx2 = 0.00 fF on each side, extracted) and each capacitor's two plates couple by 0.35 to 0.45 fF beyond the device. The OTA's input pair is ABBA with a dummy at each end, and its halves, the CMFB's pairs and the Miller capacitors are mirror-symmetric. Mirror devices are drawn as fingers of 7 µm or wider, where the kit's width bins agree with the one-device schematic ("damsac design failures", entry 31). The picture shows metal1 to metal4, the MIM layer, diffusion and poly.

![core layout](doc/core_layout.png)

## Pins

| Pin | Dir | Level | Bench drive |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | supply through 1 Ω, 10 µs ramp for start-up |
| dvdd, dvss | supply | = avdd | controller and phase driver |
| vinp, vinn | in | 0.9 V ± 0.4 V each | 1 kΩ each |
| vrefp, vrefn, vcm | in | 1.3 V, 0.5 V, 0.9 V | 100 Ω each, 100 pF kit MIM decoupling outside the IP |
| ibias | in | 1 µA sunk into the IP | 1 µA source in parallel with 10 MΩ: 1.12 µA into the pin at tt_1v80_27c (power_blocks run, extracted core) |
| clk | in | 400 kHz, dvdd logic | 5 ns edges through 100 Ω |
| rst_n | in | dvdd logic | low until 30 µs after the supply ramp starts |
| gain[2:0] | in | static | ×1 to ×8 (gain − 1) |
| bits[3:0] | in | registered at cycle 0 | 6 to 12 decisions |
| code[11:0], valid | out | dvdd logic | code MSB-aligned (10 bits on code[11:2]), valid for one cycle, never in the first frame after reset nor in a frame in which bits changed or the frame after it |

## What it is made of

| Block | Source | Role |
|---|---|---|
| bias | xschem/bias.sch, layout/core.tcl | the ibias diode (the nMOS bias) and the pbias mirror, drawn |
| ota | xschem/ota.sch | two-stage Miller fully differential OTA, nMOS cascoded input pair |
| cmfb | xschem/cmfb.sch | two source-degenerated pairs comparing outp and outn with vcm |
| caparray | xschem/caparray.sch | C1±, C2±, Cint±, Coff± (1 pF each) and 16 dummies |
| core | spice/core.spice, layout/core.tcl | ota, cmfb and caparray, drawn as one cell |
| sampler | xschem/sampler.sch | 8 Cvar units a side in groups 1, 1, 2, 4, bottom-plate switches, gain decode, attach switches |
| refsw | xschem/refsw.sch | switches of X1 and X2, the Φ2 polarity cross and the Y2 short, sized for a 1.7 MHz clock |
| intsw | xschem/intsw.sch | Cint reset, Coff and unity-gain switches, and the preset |
| preamp | xschem/preamp.sch | two-stage comparator preamplifier with input offset storage, its middle nodes held from the moment az opens |
| latch | xschem/latch.sch | StrongARM latch with a pMOS input pair and a NAND output latch, on its own supply node behind a kit resistor and 8 pF |
| phasedrv | xschem/phasedrv.sch, delaystage.sch, delaygate.sch, phaseout.sch | non-overlap gaps, early bottom-plate phase, the late Φ1 fall of the Y2 short with Φ2 released after it, complements |
| damsac_ctrl | rtl/damsac_ctrl.sv | phase sequence at both clock edges, bits registered at cycle 0, decisions, code and valid |
| damsac | spice/damsac.spice | the whole IP with the pins above |

Each leaf's xschem schematic is its one source, with the reason for each size beside the device; `make netlists` netlists them into build/xschem/, which signoff simulates, and `make svg` renders them. bias, ota, cmfb, preamp and latch are drawn with wires; the switch arrays, the capacitor array and the sampler join nets by labels with instance arrays, and the phase driver is built of one delay-stage subcell and one gated-driver subcell. Every ratioed capacitor is a separate 1 pF sky130_fd_pr__cap_mim_m3_1 instance.

The sampler's units reach the summing nodes through attach switches, closed only in ΦS and Φin (cycles 0 to 4, the controller's attach phase). From the first Φ2 on the summing node carries no Cvar, so the Φ2 feedback factor is the same at every gain.

The controller runs inside ngspice through d_cosim: `make cosim` builds build/cosim/damsac_ctrl_cosim.so from rtl/ with `ngspice vlnggen` (Verilator). sky130_fd_sc_hd has no dual-edge flip-flop, so each phase output is the XOR of a rising-edge and a falling-edge flip-flop, of which exactly one changes at each edge.

## Changes from the published design

The design follows the charge-sharing integrator converter of "A Low-Power Reconfigurable ADC for Biomedical Sensor Interfaces", Section II. Each change, with its reason:

- **1.8 V supply, not 1 V.** SKY130 loses headroom when slow and cold: at ss_1v62_0c a pMOS threshold reaches about 1.1 V, and the switches on nodes between 0.5 and 1.3 V need low-threshold devices even at 1.62 V.
- **10 bits, and a 12-bit mode.** The conversion is 10 bits at 25 kS/s. A 12-bit mode adds one clock cycle (23.5 kS/s) at today's bias and clock. The switched bias for 100 kS/s is the next step and is not built yet.
- **Two-stage Miller fully differential OTA** in place of the class-AB stage, whose pseudo-resistor bias drifts over corners.
- **1 pF cap_mim_m3_1 units** in place of MoM capacitors, each unit a separate instance.
- **Preset of the OTA.** During reset and the first half cycle of ΦS the OTA inputs are held at vcm and its outputs shorted together, so that the unity-gain loop of ΦS cannot start from its 0 V state ("damsac design failures", entries 6 and 7).
- **Cvar detached after Φin.** The sampling capacitors leave the summing node once their charge is on Cint, so that the reference steps settle equally at every gain (design review finding 11).

Packages: the project imports only pytest, numpy and matplotlib from PyPI and make, g++ and rsync from Debian, all of which were served. No package was replaced.

## Commands

On a fresh machine with the tools of this image (ngspice, xschem, Verilator, Magic, netgen, KLayout, signoff and sky130A under PDK_ROOT):

    make test       # builds everything, runs the pytest tests, signoff run on each configuration, CPU times, the datasheet, signoff/pending
    make typ        # converts the five inputs of codes_typ at tt_1v80_27c at 10 and at 12 bits and prints each code with its error
    make corners    # the codes_corners inputs at every corner at 10 and 12 bits, the fixed-seed mismatch run and the phase-driver gaps, as tables
    make convert VIN=-0.035 GAIN=8 BITS=10 CORNER=ss_1v62_70c   # one conversion: code, its N-bit error and the residue before each decision (BITS 6 to 12)
    make sndr CORNER=ff_1v98_0c   # block simulations at the corner, then the model's parameters and SNDR
    make linearity  # the long model sweep at thirty mismatch seeds, recorded in doc/linearity.rst (BITS=12: doc/linearity12.rst)
    make yield      # the model's SNDR at 10 and 12 bits over thirty mismatch samples of its own draw at every corner, recorded in doc/yield.rst
    make supply     # the avdd current over one conversion at tt_1v80_27c and ff_1v98_70c, recorded in doc/supply_current.csv and .png
    make datasheet  # doc/datasheet.md from the last signoff run and make linearity
    make ctrl       # the controller's Verilator testbench and Icarus reset test
    make flow       # the controller through ORFS on sky130_fd_sc_hd, with its violations and slacks
    make pex        # lays out the core, signs off signoff/core.toml (DRC, LVS, extraction, ota_pm), prints the key nets' wiring capacitance and Cx1 - Cx2, then make typ on the extracted core

and also `make netlists cosim layout svg layout-png`, the views one by one.

A VIN outside full scale at that gain (±0.8 V / GAIN), a GAIN outside 1 to 8, BITS outside 6 to 12 or an unknown CORNER stops with a clear error before anything runs. The code is MSB-aligned on code[11:0], and make convert and the convert bench give the error in LSBs of the N-bit conversion. `make corners` prints each run's line as it finishes; its run recorded in "damsac runs outside CI" took 20 minutes on 8 cores, at 10 bits alone, before the 12-bit tables were added; it was not run on the design of this commit, whose 12-bit conversions at every corner are those of codes12_corners in the CI run. `make sndr` runs the model bench of runs/sndr.toml at one corner without mismatch (about 30 CPU seconds) and draws doc/spectrum.png; `make linearity` runs it at thirty seeds of runs/linearity.toml with a 65,536-point ramp (2.5 minutes on 8 cores; at BITS=12 a 262,144-point ramp, about 4 minutes) and writes doc/linearity.rst, doc/linearity.csv and doc/linearity.png; `make datasheet` builds doc/datasheet.md from the last `signoff run`.

## Sign-off

`signoff` is a tool that this project needs: it is installed with the machine, and the project neither writes nor changes the checks that it makes. signoff/damsac.toml (kind models) holds every locked row of signoff/damsac.limits.toml and the project's own rows (the gain rows, comparator_over and comparator_under, halving_error, and the 12-bit rows codes12_typ, codes12_corners, sndr12_model and model12_agreement), and simulates the core and bias cell extracted; signoff/core.toml (kind analog) holds the drawn core's DRC, LVS, extraction and its locked ota_pm row from signoff/core.limits.toml. Both limits files are copies of the locked ones. The last line of each run is the verdict, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints. In the CI run signoff/core.toml ended in SIGNOFF PASS and signoff/damsac.toml in SIGNOFF OPEN: its one failed row is the project's own sndr12_model, which stands in signoff/pending as out of reach with three recorded attempts (doc/attempts/); every row of the specification is met. damsac is therefore not signed off at 12 bits.

While designing, one bench at one corner runs with

    signoff sim signoff/damsac.toml convert --corner tt_1v80_27c --samples 0 --at vin=0.01 --at gain=1 --at bits=10

(gain and bits are given too, since the gain rows cross a command-line vin with their own values).

## Benches

| Bench | Deck | What it prints | Row |
|---|---|---|---|
| convert | benches/convert.sp | code (code[11:0]), error_lsb, residue1 to residue12 (past the last decision the last one again), phiin_error_fs_pct, share_left_mv, pre_peak_v, pre_low_v, power_uw for one frame | codes_typ, codes_corners, offset_mismatch, power_typ, power_stretch, own gain and 12-bit rows |
| gain8 | benches/gain8.sp | two frames at -90 and +90 mV at ×8, offset_lsb, gain_error_pct | gain8_error |
| ota_loop | benches/ota_loop.sp | Φ2 loop gain by double injection at the Cint bottom plates, outside the core, with the project's switch and preamplifier cells around it (benches/phi2_load.inc); a0_db, gbw_hz, core_current_ua | ota_pm |
| ota_loop (core.toml) | benches/ota_loop_core.sp | the same loop with the drawn core and bias cell alone, closed switches as wires | ota_pm on the core |
| ota_sampling_loop | benches/ota_sampling_loop.sp | loop gain in the ΦS unity-gain configuration | ota_pm_sampling |
| cmfb_loop | benches/cmfb_loop.sp | common-mode loop gain at parameter vdiff (0 and 0.8 V), broken at vcmfb inside the core, so it keeps the ota, cmfb and caparray schematics | cmfb_pm |
| preamp_loop | benches/preamp_loop.sp | preamplifier loop with az closed, and preamp_gain | preamp_pm |
| startup | benches/startup.sp | from 0 V with uic and a 10 µs ramp: settle_us, the common mode at the end of ΦS in frames 1 and 2, valid, first_code | startup |
| phasedrv_check | benches/phasedrv_check.sp | every non-overlap gap, the gaps from the C2 resets' opening to the Y2 short's and from the short's to the share's closing, edges, delays and idle current of the phase driver, with each output loaded as in the converter | phase_gap_min, phase_gap_max, reset_short_gap, short_share_gap |
| comparator | benches/comparator.sp | preamplifier with offset storage and latch driven by the phase driver as in a conversion, decisions at ±0.4 V and ±1 mV, then a six-step search for the input at which comp turns: node_over_v and node_under_v (every internal node against the rails), stack_under_v, pre_peak_v, pre_low_v, decision_ns, decision_errors, residual_offset_mv | comparator_over, comparator_under, comparator_stack, comparator_decisions, comparator_offset (own, five samples) |
| latch_check | benches/latch_check.sp | the bare latch at ±1 mV: latch_errors, latch_decision_ns | latch_errors, latch_decision (own) |
| halving | benches/halving.sp | three shares of C1 with C2 in a row at parameter period, on the core; the ratio fitted over the three shares (halving_error_pct) and the fixed charge of each share (share_offset_mv) | halving_rate11 (at 0.59 µs); runs/mismatch.toml, outside CI |
| halving_loop | benches/halving_loop.sp | decay of each polarity and the polarity gain, with the OTA closing the loop and the polarity cross in place | none (runs/mismatch.toml, outside CI) |
| model | model/bench.py with benches/model_frontend.sp and benches/model_loops.sp | the model's parameters with halving_error_pct and decision_noise_uv, sndr_db and enob at 10 bits, sndr12_db and enob12 at 12 bits; at a vin also the transistor code at bits and code_delta_lsb | sndr_model, sndr_stretch, model_agreement, own halving_error, sndr12_model, model12_agreement |
| ctrl | tools/ctrl_bench.py with tb/damsac_ctrl_tb.sv | failures of the self-checking Verilator testbench | ctrl_bench |
| ctrl_reset | tools/ctrl_bench.py with tb/damsac_ctrl_reset_tb.sv | unknown_outputs in Icarus | ctrl_reset |
| flow | tools/flow.py with flow/ | violations and the four slacks of the routed controller | flow_* |
| power_blocks | benches/power_blocks.sp | each block's supply current | none (doc/power_blocks.csv, for the datasheet) |
| supply_current | benches/supply_current.sp with tools/supply_current.py | the avdd current's mean and its peak-to-mean ratio over 10, 50 and 250 ns windows | none (make supply, for the datasheet) |

Every deck drives the pins through the source impedances and edges of the pin table (benches/pins.inc), sets num_threads=1 and reltol explicitly, and loads each block with its next stage. Conversion benches start from the operating point and run one frame.

## Tests

`make test` runs tests/ with pytest: the request checks, N-bit error and output parsing of tools/convert.py (known answers at 6, 10 and 12 bits on the MSB-aligned code[11:0], a factor of 2, a swapped sign, the bench's own error expression, missing and garbled runs, which must fail), tools/runtimes.py (known times in either order, mismatch runs kept apart, a log without a time, an empty folder) and tools/pexcaps.py (a cut-down extracted netlist in tests/cases/, signs kept, units, a garbled value, a missing net or file). tests/test_supply.py checks the supply-current figures against a known square pulse (its 10, 50 and 250 ns peaks, twice the charge, a reversed sign, a missing, garbled or too short record) and the yield records (the lowest sample in either order, a garbled or missing run). tools/ctrl_bench.py, tools/flow.py and tools/datasheet.py have their own tests (garbled, missing and repeated figures, known reports). tests/test_model.py holds the model's known answers: an ideal 10-bit quantiser of a -1 dBFS sine gives 60.96 dB and the ideal 12-bit model 73.0 dB, half the amplitude 6 dB less, a swapped sign the same SNDR, an incoherent tone and a garbled record fail; at zero error the model gives the hand-computed codes of the codes_typ inputs and matches an ideal 12-bit quantiser, a known halving error gives its closed-form DNL at the MSB, the step fit recovers a known ratio and charges, and the error budget of tools/noise_budget.py gives quantization alone for an ideal converter and a known decision noise back; missing or garbled simulation output fails.

The planted faults are [[fault]] entries that signoff applies to a copy, each a patch in tests/faults/ whose first lines say that it is a deliberate test bug:

| Fault | Slip | Caught by |
|---|---|---|
| startup_no_bias | the core's nbias pin tied to avss at the top level | startup_slow (999 µs at ss_1v62_0c) |
| startup_bias_swap | the core's nbias and pbias pins swapped at the top level | startup_slow (999 µs at ss_1v62_0c; at tt_1v80_27c the swapped part still starts in 11.5 µs) |
| ctrl_decision_bit | each decision stored one bit low | ctrl_bench |
| ctrl_frame_12bit | the frame left at 16 cycles at 12 bits, so the twelfth decision, the code and valid never come | ctrl_bench |
| model_c2_small | both C2 units drawn 0.72% small, which LVS passes | halving_error (the model's halving ratio) |
| reset_short_gap | the Y2 short's gate taken from the controller's c_p1 instead of the delayed p1_late, so the short opens with the C2 resets | reset_short_gap (0 ns at every corner) |
| layout_open_via | a via2 left out under the OTA's tail | LVS of the core (signoff/core.toml) |

model_c2_small was aimed at sndr_model before the halving_error row existed. It now reruns the five nominal model runs of that row, not the twenty-five sampled runs of sndr_model, and its figure is the one that the slip moves first.

## Documents

- "damsac design review findings" (doc/): each finding of the design's reviews, with its failing case, severity, fix and the run that covers it.
- "damsac design failures" (doc/): each design failure met while building, with its cause and fix.
- "damsac converter model" (doc/model.rst): the model's equations, where each parameter comes from, and its figures.
- "Model linearity at 10 bits" and "at 12 bits" (doc/linearity.rst, doc/linearity12.rst): INL, DNL, missing codes, SNDR and ENOB of each of thirty seeds.
- "Model SNDR yield" (doc/yield.rst): the model's SNDR at 10 and 12 bits, its halving error and decision noise over thirty mismatch samples at every corner.
- doc/controller.rst and doc/flow.rst: the controller, its testbenches, and its OpenROAD flow and results.
- doc/datasheet.md: the datasheet, generated by `make datasheet`.
- doc/attempts/: the three recorded attempts at the 12-bit SNDR row (sndr12_model), which the row names as out of reach.
- "damsac runs outside CI" (doc/): the corner crossings, the unbalanced input pair, the reference settling at the crossings, the long mismatch runs and the conversions at other gains and resolutions.
