# ctl: failures met while drawing and testing

The enable block is drawn by layout/ctl.py and signed off by `signoff run signoff/ctl.toml`.

## A comparison in the testbench was read as a redirection

The first testbench for the drawn block decided each expected output bit in its .control section with
`let test_bit = test_now > rail / 2`. Inside .control, ngspice takes `>` as an output redirection, so
the line wrote to a file named `rail` in the run folder and the bit came out as a voltage. The count of
wrong states read 0 whatever the outputs did. The expected bits are now fixed vectors of the input
sequence, and the comparisons use `gt` and `lt`. With one expected bit flipped on purpose, a copy of
the testbench counted 2 wrong states on the schematic at tt (2026-12-25), so the count does respond.
