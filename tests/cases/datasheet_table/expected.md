| Parameter | Condition | Min | Typical | Max | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| **Clamp** | | | | | | | |
| Turn-on at 1 uA after trim | 27 C, each process corner: turn-on voltage at 1 uA after the production trim | 2.76 | 2.8 | 2.85 | 2.74 to 2.86 (stretch 2.77 to 2.83) | V | extracted |
| Turn-on, mismatch | 27 C, typical process with mismatch: turn-on voltage at 1 uA after the production trim | 2.75 |  | 2.81 | 2.74 to 2.86 | V | extracted |
| VRECT peak, 0 C | tt and ff at 0 C: highest rail under full field from zero | 3.62 |  | 3.75 | at most 3.6 | V | extracted |
| Shunt loop margin | every corner: smallest phase margin of the clamp's shunt loop | 81 | 82 | 83 | at least 45 | deg | extracted (core alone) |
| **Regulator** | | | | | | | |
| VCORE, lowest | every corner: lowest core rail over 0 to 200 uA loads with 100 pF on chip | 1.17 | 1.18 (VRECT 2.0 V), 1.19 (VRECT 3.4 V) | 1.2 | at least 1.164 | V | extracted (regulator alone) |
| **Reset** | | | | | | | |
| VCORE at release | every corner: core rail at reset release | 1.185 | 1.19 | 1.2 | 1.164 to 1.236 | V | extracted |
| POR_N undershoot | every corner: lowest POR_N over the start-up from zero field, release included | -0.001 | -0.0005 | -0.0002 | at least -0.1 | V | extracted |
| **Model** | | | | | | | |
| Model error | Every corner: the Verilog-A model's rail at 5 mA shunted against the extracted clamp's |  | not measured in this run |  | at most 25 | mV | model against extracted core |

Figures from one run: the known case. The table was written by doc/datasheet_table.py from that run's spec/values.csv and tests/cases/datasheet_table/cerap.toml.
