| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors with extracted core, every corner: the same five inputs, each within 6 LSB | within six | -2.5 | LSB | ss_1v62_70c vin=0.75 | -2.5 | 2 | met on the schematic |
