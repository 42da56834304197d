* bench reference
* Bandgap stand-in fed by the rail: VRECT less 0.6 V until it reaches 1.2 V,
* out through 10 kohm. REF_OK rises at the rail's level about delay after VREF
* is within 1 %, and falls at once when VREF leaves that window. hold = 1 keeps
* REF_OK low throughout.
.subckt reference VRECT VREF REF_OK params: vnom=1.2 delay=10u hold=0
bcore core 0 v = min({vnom}, max(0, v(VRECT) - 0.6))
rout core VREF 10k
* timer: 0.1 V/us while in the window, tapering to a stop at 1.5 V, quick reset outside it
* The current must stay continuous in v(timer): a hard stop holds the node on a step
* that Newton cannot settle, and the transient stalls with a timestep too small.
btimer 0 timer i = (v(VREF) > 0.99 * {vnom}) ? 1e-6 * min(1, max(0, (1.5 - v(timer)) / 0.05)) : -1e-3 * v(timer)
ctimer timer 0 {10p * delay / 10u}
* REF_OK edge of 1 us: the timer crosses 1.0 to 1.1 V; a hard step here stalls the time step
bok ok_int 0 v = ({hold} < 0.5) ? v(VRECT) * min(1, max(0, (v(timer) - 1.0) / 0.1)) : 0
rok ok_int ok_edge 1k
cok ok_edge 0 1p
rok_out ok_edge REF_OK 1k
.ends reference
