| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors with extracted core, every corner: the same five inputs, each within 6 LSB | at least -6, at most 6 | -2.5 | LSB | ss_1v62_70c vin=0.75 | -2.5 | 2 | met on the schematic |
| Every corner: OTA differential loop phase margin in the unity-gain offset-storage configuration | at least 45 | 53.759 | deg | ff_1v98_70c | 53.759 | 65.387 | met on the schematic |
| Model with mismatch-run capacitor ratios, worst corner: SNDR of a coherent -1 dBFS tone near 1 kHz | at least 56 |  | dB |  |  |  | not measured |
| Stretch: model SNDR at least 59 dB | at least 59 |  | dB |  |  |  | not measured (stretch) |
