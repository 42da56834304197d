* Trim after release
* TRIM holds 00000 until the core logic loads the code, 10 us after POR_N rises, as the tag does.
.subckt trim_after_release POR_N VCORE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 params: code=0
btimer 0 timer i = (v(POR_N) > 0.6) ? 1e-6 * min(1, max(0, (12 - v(timer)) / 0.05)) : 0
ctimer timer 0 1p
rtimer timer 0 1g

* bits of the code, each driven from the core rail through 1 kohm
* Keep the bits as parameters. A brace expression that opens a behavioural source's expression
* takes the whole expression's place, and the rest of the line is lost.
.param bit0={floor(code / 1) - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
btrim0 drive0 0 v = bit0 * v(VCORE) * min(1, max(0, (v(timer) - 10) / 1))
btrim1 drive1 0 v = bit1 * v(VCORE) * min(1, max(0, (v(timer) - 10) / 1))
btrim2 drive2 0 v = bit2 * v(VCORE) * min(1, max(0, (v(timer) - 10) / 1))
btrim3 drive3 0 v = bit3 * v(VCORE) * min(1, max(0, (v(timer) - 10) / 1))
btrim4 drive4 0 v = bit4 * v(VCORE) * min(1, max(0, (v(timer) - 10) / 1))
rtrim0 drive0 TRIM0 1k
rtrim1 drive1 TRIM1 1k
rtrim2 drive2 TRIM2 1k
rtrim3 drive3 TRIM3 1k
rtrim4 drive4 TRIM4 1k
.ends trim_after_release
