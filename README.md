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
worst with the drawn core.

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

Two runs are given side by side. The schematic figures are those of the last
commit before the core was drawn (CI run of commit 31ef9a8, `signoff run
signoff/newkel.toml`, 2026-12-25), with every block as a hand-written
schematic. The extracted figures are from `signoff run signoff/newkel.toml`
in `.ci/run` on a clean clone of commit d5a7b6f (2026-12-25, 09:00 UTC; the
same run on commit 9cd8357, which only adds log notes and text, printed the
same figures), with
newkel_core simulated from its Magic extraction (C only) and the other four
blocks from their schematics. signoff's own table marks both kinds "met on
the schematic"; each run's netlist and bench log show the extracted core
(see signoff/pending). tt is the typical corner, or the worst of 40
fixed-seed samples for a mismatch row; "elsewhere" is the worst of ss_cold,
ff_hot, fs_cold and sf_hot. Rows at a fixed temperature name it.

| Row | Limit | Schematic tt | Schematic elsewhere | Extracted tt | Extracted elsewhere | Met |
|---|---|---|---|---|---|---|
| function_tt | at most 1.5 C | 0.09993 | tt only | 0.09976 | tt only | yes |
| function | at most 1.5 C | 0.09993 | 0.4003 (sf_hot) | 0.09976 | 0.3999 (sf_hot) | yes |
| slope | at least 2.5 mV/C | 3.421 | 3.048 (sf_hot) | 3.419 | 3.047 (sf_hot) | yes |
| nonlinearity | at most 0.6 C | 0.4055 | 0.4541 (fs_cold) | 0.4061 | 0.4547 (fs_cold) | yes |
| trim_error | at most 1.5 C | 0.09326 | 0.3835 (sf_hot) | 0.09324 | 0.3834 (sf_hot) | yes |
| trim_error_mismatch | at most 1.5 C | 0.1458 (sample 37) | tt only | 0.1367 (sample 10) | tt only | yes |
| supply_shift | at most 3 mV | 0.04513 (37 C) | 0.0585 (fs_cold, 37 C) | 0.04513 (37 C) | 0.05894 (fs_cold, 37 C) | yes |
| settling | at most 20 us | 0.6432 | 1.379 (ss_cold) | 0.6336 | 1.376 (ss_cold) | yes |
| startup | at most 100 us | 41.13 (0 C) | 45.48 (ss_cold, 0 C) | 41.21 (0 C) | 46.95 (ss_cold, 0 C) | yes |
| supply_current | at most 12 uA | 5.155 | tt only | 5.155 | tt only | yes |
| trim_residual | at most 20 mV | 0.5616 | 4.534 (fs_cold) | 0.5611 | 4.535 (fs_cold) | yes |
| trim_residual_mismatch | at most 20 mV | 2.113 (sample 20) | tt only | 2.122 (sample 30) | tt only | yes |
| mirror_headroom | at least 0 mV | 630.3 | 460.1 (sf_hot) | 630.3 | 460.1 (sf_hot) | yes |
| weak_inversion | at least 0.91 | 0.9315 (70 C) | 0.9271 (fs_cold, 70 C) | 0.9315 (70 C) | 0.9271 (fs_cold, 70 C) | yes |
| phase_margin | at least 55 deg | 77.99 | 71.24 (fs_cold) | 77.91 | 71.27 (fs_cold) | yes |
| single_state (project row) | at most 1.01 | not built | not built | 1.00005 | 1.00005 (ss_cold) | yes |
| model_agreement | at most 1 mV | not measured | not measured | not measured | not measured | no, pending |
| trim_error_narrow | at most 0.5 C | 0.02064 | 0.1569 (fs_cold) | 0.02083 | 0.1573 (fs_cold) | yes (stretch) |
| trim_error_narrow_mismatch | at most 0.5 C | 0.04353 (sample 21) | tt only | 0.03863 (sample 28) | tt only | yes (stretch) |
| nonlinearity_stretch | at most 0.3 C | 0.4055 | 0.4541 (fs_cold) | 0.4061 | 0.4547 (fs_cold) | no (stretch) |

The extracted run also carries this commit's circuit and bench changes (the
reference's four-unit kick sink and the seeded operating points), so the
columns differ by more than the layout alone. The drawn core's own
configuration, `signoff run signoff/newkel_core.toml` in the same CI run,
printed SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic,
an LVS match in netgen, a least slope of 3.047 mV/C (sf_hot) against at least
2.5, and its layout fault caught. The core is 13,144 um2 with 1.86 pF of
extracted wiring.

The startup bench also prints its wake-up figures, which no row judges
(same CI run, extracted core, 0 C, 10 us supply ramp):

| Corner | Code | Peak supply current | Charge until OUT is within 1 mV | Peak of OUT |
|---|---|---|---|---|
| tt | 25 | 47.9 uA | 0.375 nC | 1.260 V |
| ss_cold | 13 | 63.8 uA | 0.406 nC | 1.656 V |
| ff_hot | 44 | 60.2 uA | 0.441 nC | 1.272 V |
| fs_cold | 4 | 32.3 uA | 0.331 nC | 1.337 V |
| sf_hot | 83 | 81.7 uA | 0.506 nC | 1.669 V |

Runs too long for CI are kept under records/: the crossings of the
specification's ranges that the locked corners leave out (`make crossings`,
schematic, no failure after the fix below), and 40 mismatch samples of the
trim at fs_cold and sf_hot, the two ends of the trim range (`make extremes`,
extracted core, all 82 runs within every row; worst error_c 0.439 C at sf_hot
sample 34, worst residual 5.44 mV at fs_cold sample 17, least slope
3.011 mV/C at sf_hot sample 16).

Not built yet, and listed in signoff/pending: the Verilog-A model and its
model_agreement row, the model fault, and the datasheet.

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
