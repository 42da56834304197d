| Row | Limit | Worst | Where | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| every corner: the rail with 5 mA shunted | at most 3.6 V | 3.3955 V | ff_hot | 3.3392 to 3.3955 V | every block extracted | met |
| 27 C, each process corner: turn-on voltage at 1 uA after the production trim | 2.74 to 2.86 V | 2.7813 V | ss_cold | 2.7813 to 2.7961 V | every block extracted | met |
| clamp leakage below 100 nA at a 2.2 V rail | at most 100 nA | 143.59 nA | ff_hot | 8.908 to 143.59 nA | every block extracted | missed (stretch, gates nothing) |
| every corner: core rail at reset release, rail forced at 2.0 and 3.4 V | at least 1.164 V | 1.1915 V | ff_hot vdd=2.0 | 1.1915 to 1.1998 V | every block extracted | met |
| every corner: core rail at reset release, rail forced at 2.0 and 3.4 V | at most 1.236 V | 1.1998 V | tt vdd=3.4 | 1.1915 to 1.1998 V | every block extracted | met |
| every corner: lowest core rail over 0 to 200 uA loads | at least 1.164 V | 1.1733 V | ss_cold vdd=2.0 | 1.1733 to 1.1777 V | extracted regulator alone | met |
