# Timed paths at ss_1p08V_125C

Written by overdrive-audit paths from make paths on commit 95728ae.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ss_1p08V_125C.lib, 12 cells, clock slew 80 ps, half period 2727 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 371.58 | 375.76 | -1.11 | 2 | 35.971 | 34.555 |
| _07_/D | fall | rise | _10_/Q | 324.5 | 328.04 | -1.08 | 3 | 30.236 | 30.145 |
| _12_/D | rise | rise | _11_/Q | 376.54 | 383.81 | -1.89 | 3 | 42.906 | 40.476 |
| _12_/D | fall | rise | _11_/Q | 328.93 | 335.13 | -1.85 | 2 | 35.594 | 35.274 |
| _06_/D | rise | rise | _12_/Q | 373.59 | 378.66 | -1.34 | 2 | 38.784 | 36.819 |
| _06_/D | fall | rise | _12_/Q | 326.18 | 330.36 | -1.27 | 2 | 32.271 | 31.877 |
| gated_q[0] | rise | rise | _07_/Q | 538.91 | 565.86 | -4.76 | 3 | 59.182 | 56.133 |
| gated_q[0] | fall | rise | _07_/Q | 493.25 | 515.21 | -4.26 | 2 | 50.367 | 49.323 |
| gated_q[1] | rise | rise | _08_/Q | 537.26 | 562.57 | -4.5 | 2 | 56.37 | 52.99 |
| gated_q[1] | fall | rise | _08_/Q | 490.94 | 512.47 | -4.2 | 2 | 47.583 | 46.48 |
| latch_q | rise | rise | _06_/Q | 681.6 | 693.68 | -1.74 | 2 | 76.882 | 76.762 |
| latch_q | fall | rise | _06_/Q | 594.82 | 606.26 | -1.89 | 2 | 66.065 | 64.581 |
| lockup_q | rise | fall | lockup/Q | 377.99 | 385.75 | -2.01 | 2 | 85.297 | 83.118 |
| lockup_q | fall | fall | lockup/Q | 300.88 | 306.9 | -1.96 | 2 | 67.948 | 66.632 |
| q_both | rise | rise | both/Q | 454.67 | 454.96 | -0.0625 | 2 | 160.11 | 160.04 |
| q_both | fall | rise | both/Q | 405.56 | 405.67 | -0.0286 | 2 | 132.31 | 132.19 |
| q_open | rise | rise | _09_/Q | 454.67 | 482.46 | -5.76 | 2 | 160.11 | 159.67 |
| q_open | fall | rise | _09_/Q | 405.56 | 423.26 | -4.18 | 1 | 132.31 | 131.97 |
| qn_both | rise | rise | both/Q_N | 364.04 | 364.23 | -0.0528 | 2 | 176.19 | 176.01 |
| qn_both | fall | rise | both/Q_N | 406.83 | 407.12 | -0.0734 | 2 | 173.39 | 173.31 |
| lockup/D | rise | rise | scan_first/Q | 303.96 | 302.78 | 0.388 | 2 | 62.446 | 57.783 |
| lockup/D | fall | rise | scan_first/Q | 308.05 | 307.09 | 0.314 | 2 | 54.309 | 50.383 |
| scan_q | rise | rise | scan_second/Q | 503.5 | 516.17 | -2.45 | 2 | 78.967 | 78.395 |
| scan_q | fall | rise | scan_second/Q | 429.92 | 438.74 | -2.01 | 1 | 67.939 | 66.02 |

Worst error -5.76 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 454.67 | 454.67 | 6.88e-05 |
| IOPATH _09_ CLK Q fall | 405.56 | 405.56 | 0.000117 |
| IOPATH _09_ RESET_B Q fall | 555.27 | 555.27 | 3.02e-05 |
| SETUP _10_ (posedge D) (posedge CLK) | 215.42 | 215.42 | 0.000114 |
| SETUP _10_ (negedge D) (posedge CLK) | 199.91 | 199.91 | 0.00022 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 183.32 | 183.32 | 9.27e-08 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -92.362 | -92.362 | 7.64e-09 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
