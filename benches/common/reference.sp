* bench reference
* Bandgap stand-in fed by the rail: VRECT less 0.6 V until it reaches 1.2 V,
* out through 10 kohm. REF_OK rises at the rail's level about delay after VREF
* is within 1 %, and falls at once when VREF leaves that window. hold = 1 keeps
* REF_OK low throughout.
.subckt reference VRECT VREF REF_OK params: vnom=1.2 delay=10u hold=0
bcore core 0 v = min({vnom}, max(0, v(VRECT) - 0.6))
rout core VREF 10k
* timer: 0.1 V/us while in the window, quick reset outside it
btimer 0 timer i = (v(VREF) > 0.99 * {vnom}) ? ((v(timer) < 1.5) ? 1e-6 : 0) : -1e-3 * v(timer)
ctimer timer 0 {10p * delay / 10u}
bok ok_int 0 v = ({hold} < 0.5 && v(timer) > 1.0) ? v(VRECT) : 0
rok ok_int ok_edge 1k
cok ok_edge 0 1p
rok_out ok_edge REF_OK 1k
.ends reference
