# bias: failures met while designing, and what is still open

First cut, schematic (cells/bias.spice). It is exercised by benches/ldo.sp: the figures ib_por_ua,
bias_start_us and ib_off_na, and iq_off_na and vref_load_off_na from the disabled DC point.

Circuit: VREF -> four rppd segments (w 0.5u, l 620u each, about 1.29 Mohm) -> hv nMOS series switch
(gate EN) -> diode-connected hv nMOS 10u/2u. Two 1:1 mirrors give IB_LDO and IB_POR. While disabled, an
hv nMOS on ENB pulls the mirror gate to VSS. The switch sits at the bottom of the resistor, so the open
resistor floats at VREF and draws nothing from it.

## Figures (mirror output IB_POR, into 1.2 V)

| corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| output uA (rail 2.0 / 3.4 V) | 0.513 / 0.514 | 0.421 / 0.422 | 0.630 / 0.632 |
| wake-up after EN rises, us | 0.02 | 0.04 | 0.01 |

Disabled: the outputs sink under 3 pA, VREF is loaded by under 0.5 pA, and the bias draws nothing from
the rail (its 0.5 uA comes from VREF; the IB_LDO current is counted in the ldo's 5 uA). Mismatch,
10 samples at tt: 0.485 to 0.545 uA.

## Failure / open

- **ff_hot gives 0.63 uA against the 0.42 to 0.61 uA target.** ss_cold is at the edge, 0.421 uA. The
  spread is 1.50 to 1, from rppd (286/234 ohm/sq, 1.22 to 1) and from the diode's gate-source voltage
  (ss at 0 C is about 0.07 V higher than tt, ff at 60 C about 0.07 V lower), out of a 0.63 V drop across
  the resistor. A 4x wider diode (weaker inversion) was tried. It raised every corner by 8 % and left the
  ratio at 1.50, so it was reverted. Centring cannot meet both ends: the ratio would have to come down to
  1.45. The ldo's phase margin at ff_hot (92 deg) does not suffer, because its bleed tracks its tail.
  Ways to narrow the spread, if a row needs it: a resistor with a partly compensating tempco, a
  lower-threshold diode, or a trim.
- vmax warnings from the r3_cmc rppd model (OSDI debug) appear in the log during the operating-point
  search. They do not stop or void the run.

## Start-up

The bias block has no self-biased loop, because its current comes from VREF through the resistor, so it
cannot rest in a zero-current state while enabled. Its start-up is shown by the ldo bench's
`bias_start_us`, the time from EN rising to 0.35 uA out of IB_POR, which the project row `bias_startup`
holds under 5 us. It is 0.01 to 0.05 us at every corner and both rails (schematic, 2026-12-24).

## Layout

The block is drawn by layout/bias.py and signed off by `signoff run signoff/bias.toml`. The reference
resistor is drawn as 40 equal rppd pieces of 62 um (ten for each 620 um part) in one row, chained
bottom to top, with two dummies tied to the substrate ring at each end. LVS merges the pieces back
into the four parts. The mirror (xo_ldo, xref, xo_por) stands in one row between two shorted dummies.
The first drawing passed DRC and LVS, and no failure was met.
