| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted, every corner: the rail with 5 mA shunted | at most 3.6 | 3.3955 | V | ff_hot | 3.3392 | 3.3955 | met on the schematic |
| Extracted, 27 C, each process corner: turn-on voltage at 1 uA after the production trim | at least 2.74, at most 2.86 | 2.7813 | V | ss_cold | 2.7813 | 2.7961 | met on the schematic |
| Stretch: clamp leakage below 100 nA at a 2.2 V rail | at most 100 | 143.59 | nA | ff_hot | 8.908 | 143.59 | missed on the schematic (stretch) |
| Schematic, every corner: core rail at reset release, rail forced at 2.0 and 3.4 V | at least 1.164 | 1.1915 | V | ff_hot vdd=2.0 | 1.1915 | 1.1998 | met on the schematic |
| Schematic, every corner: core rail at reset release, rail forced at 2.0 and 3.4 V | at most 1.236 | 1.1998 | V | tt vdd=3.4 | 1.1915 | 1.1998 | met on the schematic |
| Schematic, every corner: lowest core rail over 0 to 200 uA loads | at least 1.164 | 1.1733 | V | ss_cold vdd=2.0 | 1.1733 | 1.1777 | met on the schematic |
| Extracted clamp core, other blocks schematic, every corner: largest of the rail, LA, LB and LA - LB under full field from zero | at most 3.6 | 3.6351 | V | ff_hot | 3.5526 | 3.6351 | missed on the schematic |
| Extracted clamp core alone, every corner: smallest phase margin of the clamp's shunt loop | at least 45 | 81.86 | deg | ss_cold | 81.86 | 83.19 | met on the schematic |
| Every corner: the model's rail at 5 mA shunted against the extracted clamp's | at most 25 |  | mV |  |  |  | not measured |
