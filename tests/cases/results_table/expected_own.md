| Row | Limit | Worst | Where | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| every corner: largest of the rail, LA, LB and LA - LB under full field from zero | at most 3.6 V | 3.6351 V | ff_hot | 3.5526 to 3.6351 V | every block extracted | missed |
| every corner: smallest phase margin of the clamp's shunt loop | at least 45 deg | 81.86 deg | ss_cold | 81.86 to 83.19 deg | extracted clamp core alone | met |
| Every corner: the model's rail at 5 mA shunted against the extracted clamp's | at most 25 mV |  |  |  | model against the extracted clamp core alone | not measured |
