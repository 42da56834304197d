* bench reference
.subckt reference VRECT VREF REF_OK params: vnom=1.2 delay=10u hold=0

* bandgap stand-in, VRECT less 0.6 V up to vnom
bcore core 0 v = min({vnom}, max(0, v(VRECT) - 0.6))
rout core VREF 10k

* window timer, 0.1 V/us up while VREF is within 1 %, 1 V/us down outside it
* Keep the current continuous in v(timer). A hard stop holds the node on a step that Newton
* cannot settle, and the transient stalls with a timestep too small. Discharge it at 10 uA, so
* REF_OK falls about 0.5 us after VREF leaves the window, with an edge of about 0.1 us. A 1 mS
* discharge dropped REF_OK in about 1 ns, and runs stopped there with a timestep too small at VRECT.
btimer 0 timer i = (v(VREF) > 0.99 * {vnom}) ? 1e-6 * min(1, max(0, (1.5 - v(timer)) / 0.05)) : -10e-6 * min(1, v(timer) / 0.05)
ctimer timer 0 {10p * delay / 10u}

* REF_OK at the rail level, held low when hold = 1
* Spread the edge over 1 us (timer from 1.0 to 1.1 V), because a hard step stalls the time step.
bok ok_int 0 v = ({hold} < 0.5) ? v(VRECT) * min(1, max(0, (v(timer) - 1.0) / 0.1)) : 0
rok ok_int ok_edge 1k
cok ok_edge 0 1p
rok_out ok_edge REF_OK 1k
.ends reference
