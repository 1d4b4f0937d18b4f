# Bow budget at code 64

Written by `make bow` (newkel/bow.py) from the bow bench at commit 8219a7f, on the extracted core.
Nonlinearity is the largest distance from the least-squares line over 0 to 70 C, over its slope.

| Run | tt | fs_cold |
|---|---|---|
| design | 0.0672 C | 0.1206 C |
| single res_xhigh_po, its own law | 0.4061 C | 0.4531 C |
| single res_xhigh_po, no coefficient | 0.1336 C | 0.1978 C |
| single res_xhigh_po, +3e-4/C | 0.1056 C | 0.1672 C |

Terms of the single res_xhigh_po's bow, as the parabola's coefficient and its bow over the line (positive: the ends lie above the line).

| Term | tt | fs_cold |
|---|---|---|
| resistor | +1.0384 uV/C^2, +0.2612 C | +0.9126 uV/C^2, +0.2351 C |
| mobility | +0.0507 uV/C^2, +0.0127 C | +0.0507 uV/C^2, +0.0131 C |
| reference pair | +0.1977 uV/C^2, +0.0497 C | +0.2125 uV/C^2, +0.0547 C |
| n's drift and the rest | +0.2904 uV/C^2, +0.0730 C | +0.5530 uV/C^2, +0.1425 C |
