# Share of n+ in the reference resistor

Nonlinearity at code 64 (C, largest distance from the least-squares line over 0 to 70 C, over its slope) against the
n+ share of the composite at 35 C. Each run is the linearity deck of the CI run of commit 4fed250 (extracted core,
`signoff run` at each corner's header), run again by ngspice with signoff's start-up settings after newkel_bias's
single resistor was replaced by the two lines below. The lengths keep 391.23 kohm at 35 C at tt, the single
resistor's value, so the unit current at 35 C stays. Runs of 2026-12-25. A one-off script, not kept, wrote the
table from their post logs.

    XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po w=0.35 l={LX*xhigh_tc}
    XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=LN

| n+ share | LX, um | LN, um | tt | ss_cold | ff_hot | fs_cold | sf_hot | Worst |
|---|---|---|---|---|---|---|---|---|
| 0.60 | 21.778 | 999.9 | 0.1104 |  |  | 0.1568 |  | 0.1568 fs_cold (two corners run) |
| 0.65 | 19.059 | 1083.3 | 0.0930 |  |  | 0.1430 |  | 0.1430 fs_cold (two corners run) |
| 0.70 | 16.341 | 1166.6 | 0.0790 | 0.0891 | 0.0825 | 0.1314 | 0.0757 | 0.1314 fs_cold |
| 0.75 | 13.622 | 1249.9 | 0.0669 | 0.0767 | 0.0709 | 0.1211 | 0.0615 | 0.1211 fs_cold |
| 0.80 | 10.904 | 1333.2 | 0.0571 | 0.0631 | 0.0608 | 0.1118 | 0.0780 | 0.1118 fs_cold |
| 0.85 | 8.185 | 1416.6 | 0.0470 |  |  | 0.1042 |  | 0.1042 fs_cold (two corners run) |

The single res_xhigh_po gave 0.406 C at tt and 0.453 C at fs_cold in the same CI run. The design takes 0.75
(LX 13.62, LN 1250): every share from 0.70 up meets the stretch row's 0.3 C with room at every corner, and above
0.75 the gain at fs_cold is under 0.01 C a step while sf_hot turns up (0.0615 to 0.0780 C) and the n+ grows by
83 um a step. The design's own runs are in records/bow_budget.md and the CI run.
