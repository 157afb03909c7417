# damsac 10-bit 25 kS/s SAR ADC with a 12-bit mode

damsac is a fully differential 10-bit successive-approximation ADC, with a 12-bit mode at 23.5 kS/s, for one electrode channel of a biopotential sensor on SKY130 (sky130A). It has no capacitor DAC. One switched-capacitor integrator holds the residue, and a C1/C2 charge-sharing divider halves the reference at every step, so the supply current is smooth and the conversion is nearly blind to top-plate parasitics. The design follows the charge-sharing converter of "A Low-Power Reconfigurable ADC for Biomedical Sensor Interfaces", Section II, moved to 1.8 V with a two-stage Miller OTA and 1 pF MIM capacitor units.

## 1. Features

- 10-bit conversion at 25 kS/s from a 400 kHz clock, 16 clock cycles a conversion
- 12-bit conversion at 23.5 kS/s, 17 clock cycles a conversion, with a conversion error of {{codes12_corners.least}} to {{codes12_corners.greatest}} (12-bit LSB) over corners (signoff run, extracted core)
- Full scale of ±0.8 V differential at 0.9 V common mode (1 LSB = 1.5625 mV at gain ×1)
- Input gain of ×1 to ×8 and resolution of 6 to 12 bits, set by static pins
- Conversion error of {{codes_corners.least}} to {{codes_corners.greatest}} at gain ×1 over process, 1.62 to 1.98 V and 0 to 70 °C, untrimmed (signoff run, extracted core)
- Analog supply power of {{power_typ.greatest}} at tt_1v80_27c with the bias current counted (signoff run, extracted core)
- Single 1.8 V supply, 1 µA bias current, external references
- Core of {{core.area_um2}} (signoff run of the core, layout), with a common-centroid capacitor array

## 2. Pins

The IP has the pins below. Logic levels are those of dvdd.

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | analog supply and ground |
| dvdd, dvss | supply | equal to avdd | controller and phase-driver supply and ground |
| vinp, vinn | input | 0.9 V ± 0.4 V each | differential analog input |
| vrefp, vrefn | input | 1.3 V, 0.5 V | reference, 0.8 V differential |
| vcm | input | 0.9 V | common mode of the input, the integrator and the comparator |
| ibias | input | 1 µA sunk into the IP | bias current of every analog block |
| clk | input | 400 kHz | conversion clock, both edges used |
| rst_n | input | logic | asynchronous reset, active low |
| gain[2:0] | input | static | input gain, ×(code + 1) |
| bits[3:0] | input | static | number of decisions, 6 to 12, taken at the start of each frame |
| code[11:0] | output | logic | conversion result, offset binary, MSB-aligned (a 10-bit code on code[11:2]) |
| valid | output | logic | high for one clock cycle when code is updated |

## 3. Block diagram and timing

The input is sampled on the sampler's Cvar units and moved onto the integrator, whose residue the comparator judges after each reference step. The controller runs the phases through the phase driver, which adds the non-overlap gaps.

```
                    gain[2:0]               vrefp  vrefn  vcm
                        |                       |
   vinp, vinn --> [ sampler, Cvar ] --+--> [ refsw: C1, C2 ]
                                      |
                               sump, sumn
                                      |
                 [ core: OTA, CMFB, Cint, Coff ] <--> [ intsw ]
                                      |
                               outp, outn
                                      |
                 [ preamp ] --> [ latch ] --> comp
                                               |
 ibias --> [ bias ] --> ibias, pbias           v
 clk, rst_n, bits[3:0] --------------> [ damsac_ctrl ] --> code[11:0], valid
                                               |
                      [ phasedrv ] <-- phases -+
                            |
                            +--> switch phases of every block
```

A cycle lasts 2.5 µs and has a high half and a low half. The controller changes phase at both clock edges, as the table below shows for N decisions. The latch evaluates at the falling edge that ends each Φin or Φ2, and the controller registers the decision at the next rising edge.

| Cycle | High half | Low half | Strobe at the falling edge |
|---|---|---|---|
| 0 to 2 | ΦS, az, Φ1 | ΦS, az, Φ1 | none |
| 3 | Φin | Φin | none |
| 4 | Φin | Φ1 | d1 |
| 5 to N + 3 | Φ2, polarity from the last decision | Φ1 | d2 to dN |
| N + 4 to 15 (16 at 12 bits) | hold | hold | none |

In ΦS the input is sampled, C1 takes the reference, Cint and C2 are reset, and the OTA and the preamplifier store their offsets. In Φin the sampled charge moves onto Cint, after which Cvar is detached from the summing nodes. Each Φ1 resets C2, and each Φ2 shares the charge of C1 with C2 and dumps C2 into the summing node with the sign that reduces the residue. Code and valid are updated at the rising edge that starts cycle N + 4. Up to 11 decisions the frame lasts 16 cycles, and at 12 it lasts 17, so that the code is updated at cycle 16. During reset and the first half cycle of ΦS a preset holds the OTA inputs at vcm and shorts its outputs together.

The controller registers bits[3:0] at the rising edge that opens cycle 0, and the whole frame runs on that value. A change of the pins therefore takes effect at the next frame. valid stays low in a frame in which the pins differ from the registered value at any rising edge, and in the frame after it, because the system may change the clock together with the pins. Values below 6 act as 6 and values above 12 as 12.

The table below gives the conversion at each resolution with the 400 kHz clock.

| bits | Frame | Conversion rate | LSB at gain ×1 | code |
|---|---|---|---|---|
| 6 to 10 | 16 cycles | 25 kS/s | 25 mV to 1.5625 mV | code[11:12 − N], lower bits 0 |
| 11 | 16 cycles | 25 kS/s | 0.78 mV | code[11:1], code[0] = 0 |
| 12 | 17 cycles | 23.5 kS/s | 0.39 mV | code[11:0] |

## 4. Electrical characteristics

The table below gives every row of the specification, followed by the project's own rows, marked (own). Rows are at gain ×1 and 10 bits unless the condition says otherwise. Least and greatest are taken over every corner, input and sample of the row, and the worst value is the one nearest to the limit.

The From column names the netlist behind each figure:

- extracted core: the core (OTA, CMFB and capacitor array) and the bias cell are simulated from their extracted layout, capacitance only, and every other block from its schematic.
- schematic: every block is simulated from its schematic, because the loop is opened inside the core (cmfb_loop) or beside it (preamp_loop).
- extracted core alone: the core and the bias cell from their extracted layout, with closed switches drawn as wires (signoff/core.toml).
- model, controller bench, controller flow: the Python model and the controller's own benches.

The figures come from the last `signoff run` of signoff/damsac.toml ({{damsac_verdict}}) and of signoff/core.toml ({{core_verdict}}), signoff {{signoff_version}}. A stretch row is printed and gates nothing. A row not measured yet stands in signoff/pending with its reason.

{{electrical}}

## 5. Typical performance curves

### 5.1 Conversion error against input

The figure below shows the error of each conversion of rows codes_typ and codes_corners against its input, at every corner, from the same signoff run on the extracted core. The dashed lines are the ±6 LSB limit of codes_corners.

{{codes_plot}}

### 5.2 INL and DNL

The linearity is recorded from a long model sweep over mismatch seeds, at 10 bits (`make linearity`) and at 12 bits (`make linearity BITS=12`, a ramp of 262,144 points). The figures are in LSBs of the resolution named.

#### 10 bits

{{linearity}}

#### 12 bits

{{linearity12}}

### 5.3 Output spectrum

The spectrum is that of the model at tt_1v80_27c without mismatch, for a coherent −1 dBFS tone near 1 kHz (`make sndr CORNER=tt_1v80_27c`).

{{spectrum}}

### 5.4 Power by block

Each analog block's avdd is fed through its own 0 V source from one supply in benches/power_blocks.sp, which runs one conversion with the controller and the phase driver in place. The latch draws current only when strobed, and the switch cells draw only leakage. The ibias pin's figure includes the current of the 10 MΩ that the benches place beside the 1 µA source.

{{power}}

### 5.5 Supply current

The analog supply current over one 10-bit conversion of +10 mV, averaged over 10 ns, comes from benches/supply_current.sp at tt_1v80_27c and ff_1v98_70c (`make supply`, extracted core). Its largest excursions were the latch's decisions, 0.13 pC each and up to 0.42 pC for a small input. The latch therefore runs from its own node behind a kit resistor of about 35 kΩ and 8 pF of MIM, which spreads each decision's charge over about a microsecond.

{{supply}}

## 6. Layout of the core

The core contains the OTA, its CMFB and the C1, C2, Cint and Coff capacitors, drawn as one cell by layout/core.tcl, with the bias cell beside it. The core covers {{core.area_um2}} and the bias cell {{bias.area_um2}} (signoff run of the core). The picture shows metal1 to metal4, the MIM layer, diffusion and poly.

![core layout](core_layout.png)

The eight 1 pF units share one centroid in a 4 × 2 centre inside a ring of 16 dummies, and each pair's + and − units are placed on a diagonal, so a linear gradient moves C1/C2 on the two sides in opposite directions. Every channel track of the array runs between grounded tracks, so X1 and X2 carry equal wiring. On this design the extracted core carries 9.10 fF on x1p and x2p and 9.81 fF on x1n and x2n, so Cx1 − Cx2 is 0.00 fF on each side (extracted layout, `signoff extract signoff/core.toml core` and tools/pexcaps.py). The OTA's input pair is interdigitated ABBA with a dummy at each end. The OTA halves, the CMFB's pairs and the Miller capacitors are mirror-symmetric about the vertical axis. Mirror devices are drawn as fingers of 7 µm or wider, where the kit's width bins agree with the one-device schematic.

The layout checks of the same run are listed below.

{{layout_checks}}

## 7. Application information

### 7.1 Bias current

A current of 1 µA must flow into ibias, for example from a pMOS mirror of the chip's reference current on avdd. The pin sits at the gate voltage of an nMOS diode, which biases every nMOS tail and load of the OTA, the CMFB and the preamplifier directly, and the bias cell copies the current once into the pMOS diode of their pMOS devices. The benches drive ibias with an ideal 1 µA source in parallel with 10 MΩ. The 10 MΩ adds about 0.12 µA, so the ibias pin carries {{power.i_ibias_ua}} at tt_1v80_27c (power_blocks run of section 5.4, extracted layout), and the figures of section 4 were taken with that drive, not at exactly 1 µA. The supply power, the OTA bandwidth and the settling of each step scale with the pin's current. The bias cell draws a further {{power.i_bias_ua}} from avdd in the same run.

### 7.2 References and common mode

vrefp (1.3 V), vrefn (0.5 V) and vcm (0.9 V) must each be decoupled by 100 pF outside the IP and fed through about 100 Ω, as in every bench (kit MIM capacitors of 223 × 223 µm). C1 draws its charge from vrefp and vrefn in ΦS, and the switches and the preset draw charge from vcm at every phase change, so the decoupling capacitors hold the levels while the sources recover. An error of the reference is a gain error of the conversion, and an error of vcm shifts the common mode of the integrator and the comparator.

### 7.3 Supplies

avdd and dvdd must be at the same level, between 1.62 and 1.98 V. The IP contains no supply decoupling. The conversion and start-up benches feed avdd and dvdd through 1 Ω each without a decoupling capacitor, and the figures of section 4 hold for that source. The analog supply current is smooth, because there is no capacitor DAC to recharge and the latch draws through its own filter, and its average over a conversion is {{power.i_total_ua}} with ibias included (power_blocks run of section 5.4, extracted layout). Section 5.5 gives its peaks over short windows. The phase driver switches every phase edge on dvdd, so dvdd and dvss should be decoupled and routed apart from avdd and avss.

### 7.4 Clock and reset

clk must run at 400 kHz with a duty cycle of 50%, because the controller acts at both edges and the latch evaluates a half cycle after each step. The benches drive it with 5 ns edges through 100 Ω. rst_n is asynchronous and active low. It must stay low until the supplies, ibias and the references have settled (the start-up bench releases it 30.3 µs after the start of a 10 µs supply ramp, clear of any clock edge). gain[2:0] is a static pin. Every bench holds it constant, and a change during a conversion is not verified. bits[3:0] may change at any time, as section 3 describes, and the controller bench changes it in every half cycle of a frame.

### 7.5 The first frame after reset

Conversions start at the first rising clock edge after rst_n is released and follow one another every 16 cycles. The controller never asserts valid in the first frame, because after a real power-up the bias, the integrator's common mode and the reference decoupling may still be settling there. The first valid code is given in cycle N + 4 of the second frame. The startup row of section 4 judges that case from 0 V, and the conversion rows start from a settled operating point with reset released at 1 µs.

## 8. Open items

The items below stand in signoff/pending and are printed by every `make test`.

{{open_items}}
