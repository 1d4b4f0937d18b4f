# Newkel

Newkel is a body-temperature sensor hard macro for a wearable patch chip on
SKY130. Three diode-connected nfet_01v8_lvt, stacked in weak inversion with
their bodies on the substrate, give a voltage that falls with temperature
(at least 3.05 mV/C at the trimmed code at every corner, in the results
below).
A 7-bit PMOS mirror DAC above a fixed base sets the stack current from a
beta-multiplier reference, and a two-stage Miller buffer drives the chip's
ADC through a transmission gate. The specification asks that after one
trim at 35 C the chip reads within 1.5 C from 20 to 50 C, on a 1.7 to 1.9 V
supply, drawing at most 12 uA; the results below give 0.40 C and 5.15 uA at
worst on the schematic.

```
            VDD
             |
  +----------+---------+---------------------+---------------------+
  |                    |                     |                     |
newkel_bias   pbias   newkel_core    vd3   newkel_buffer   VBUF  newkel_switch    OUT
beta multiplier ----> trim DAC    -------> two-stage     ------> transmission ------> ADC, 5 pF
K = 8, kick start-up  8 + code units       Miller, x1            gate, kit inverter
  |      nbias -----------------------------> tail, sinks              |
  |                    ^      |   |                                  SAMPLE
 VSS          sw[6:0]  |     VD1 VD2 (test taps)
               newkel_code: 7 kit inverters <-- CODE[6:0], active high
```

## Results

Schematic figures, transistor level, from `signoff run signoff/newkel.toml`
of 2026-12-25, 05:30 UTC, with the circuits and benches of this commit. The
tt column is the typical corner (the worst of 40 fixed-seed samples for a
mismatch row); the next is the worst of ss_cold, ff_hot, fs_cold and sf_hot.
Rows run at a fixed temperature name it. The last line of that run was
SIGNOFF FAIL, for a pending row that signoff asked to remove; the pending list
now holds only what fails.

| Row | Limit | tt | Worst elsewhere | Met |
|---|---|---|---|---|
| function_tt | at most 1.5 C | 0.09993 | tt only | yes |
| function | at most 1.5 C | 0.09993 | 0.4003 (sf_hot) | yes |
| slope | at least 2.5 mV/C | 3.421 | 3.048 (sf_hot) | yes |
| nonlinearity | at most 0.6 C | 0.4055 | 0.4541 (fs_cold) | yes |
| trim_error | at most 1.5 C | 0.09326 | 0.3835 (sf_hot) | yes |
| trim_error_mismatch | at most 1.5 C | 0.1458 (tt sample 37) | mismatch row, tt only | yes |
| supply_shift | at most 3 mV | 0.04513 (tt temp=37) | 0.0585 (fs_cold temp=37) | yes |
| settling | at most 20 us | 0.6432 | 1.379 (ss_cold) | yes |
| startup | at most 100 us | 41.13 (tt temp=0) | 45.48 (ss_cold temp=0) | yes |
| supply_current | at most 12 uA | 5.155 | tt only | yes |
| trim_residual | at most 20 mV | 0.5616 | 4.534 (fs_cold) | yes |
| trim_residual_mismatch | at most 20 mV | 2.113 (tt sample 20) | mismatch row, tt only | yes |
| mirror_headroom | at least 0 mV | 630.3 | 460.1 (sf_hot) | yes |
| weak_inversion | at least 0.91 | 0.9315 (tt temp=70) | 0.9271 (fs_cold temp=70) | yes |
| phase_margin | at least 55 deg | 77.99 | 71.24 (fs_cold) | yes |
| model_agreement | at most 1 mV | not measured | not measured | no, pending |
| trim_error_narrow | at most 0.5 C | 0.02064 | 0.1569 (fs_cold) | yes (stretch) |
| trim_error_narrow_mismatch | at most 0.5 C | 0.04353 (tt sample 21) | mismatch row, tt only | yes (stretch) |
| nonlinearity_stretch | at most 0.3 C | 0.4055 | 0.4541 (fs_cold) | no (stretch) |

Not built yet, and listed in signoff/pending: the Verilog-A model and its
model_agreement row, the drawn core and its configuration, the model and
layout faults, and the datasheet.

## Set-up

Needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`,
Python 3 with numpy, scipy, pytest and gdstk, and the sign-off command
`signoff`, which judges every figure against the specification and runs DRC,
LVS and extraction of the drawn core. Only a last line of SIGNOFF PASS is signed off;
while rows stand in signoff/pending the last line is SIGNOFF OPEN.

    make sim      # the whole circuit at typical: trim at 35 C, then OUT from 0 to 70 C
    make layout   # build/gds/newkel_core.gds from layout/newkel_core.py
    make test     # unit tests, the layout, then signoff run on both configurations

`make sim CORNER=sf_hot` runs another corner. `make bench BENCH=startup`
runs one bench. `make sizing` builds the gm/ID tables and prints how the
sizes follow from them. `make slopes` rewrites newkel/slopes.csv, the trim's
slope table, from a typical transistor sweep. `make crossings` and
`make extremes` run outside CI and rewrite the records under records/.
`make layout_png` redraws doc/newkel_core.png with KLayout's Python module
(`$PYTHON_EXE`). .ci/run installs what CI uses, runs `make test` and prints
signoff/pending.

## Files

| Path | Contents |
|---|---|
| spice/ | the five leaf blocks and the top level, hand-written SPICE |
| benches/ | plain ngspice decks: linearity, inversion, and block benches |
| newkel/benches.py | command benches: trim, reading, supply, settle, startup, stability, slopes |
| newkel/trim.py | the production trim procedure and the reading conversion |
| newkel/gmid.py, newkel/sizing.py | gm/ID tables from kit sweeps, and the sizing report |
| newkel/slopes.csv | slope per code, generated by `make slopes` |
| layout/ | newkel_core.py, the gdstk script of the drawn core, and render.py for its picture |
| records/ | generated records of runs too long for CI: crossings and the trim extremes with mismatch |
| signoff/ | the two sign-off configurations (the macro, and the drawn core), the locked limits, the pending list |
| tests/ | unit tests, their cases, and the planted faults |
| doc/design.rst | derivation of the slope and sizing |
| doc/design_review.rst | the review's cases and what covers each |
| doc/failures.rst | design failures, with cause and fix |
