# Timed paths at ss_1p08V_125C

Written by overdrive-audit paths from make paths on commit 1e457cb.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ss_1p08V_125C.lib, 12 cells, clock slew 80 ps, half period 2692 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 359.67 | 375.75 | -4.28 | 2 | 38.392 | 34.565 |
| _07_/D | fall | rise | _10_/Q | 316.7 | 328.04 | -3.46 | 3 | 31.442 | 30.145 |
| _12_/D | rise | rise | _11_/Q | 369.31 | 383.82 | -3.78 | 3 | 44.211 | 40.457 |
| _12_/D | fall | rise | _11_/Q | 324.46 | 335.12 | -3.18 | 2 | 36.64 | 35.266 |
| _06_/D | rise | rise | _12_/Q | 363.96 | 378.66 | -3.88 | 2 | 40.798 | 36.822 |
| _06_/D | fall | rise | _12_/Q | 319.65 | 330.36 | -3.24 | 2 | 33.416 | 31.877 |
| gated_q[0] | rise | rise | _07_/Q | 539.99 | 565.85 | -4.57 | 3 | 59.369 | 56.133 |
| gated_q[0] | fall | rise | _07_/Q | 494.1 | 515.19 | -4.09 | 2 | 50.659 | 49.3 |
| gated_q[1] | rise | rise | _08_/Q | 536.82 | 562.55 | -4.57 | 2 | 56.575 | 52.966 |
| gated_q[1] | fall | rise | _08_/Q | 491.11 | 512.47 | -4.17 | 2 | 48.041 | 46.484 |
| latch_q | rise | rise | _06_/Q | 672.86 | 693.67 | -3 | 2 | 76.882 | 76.748 |
| latch_q | fall | rise | _06_/Q | 588.79 | 606.25 | -2.88 | 2 | 66.065 | 64.589 |
| lockup_q | rise | fall | lockup/Q | 377.99 | 385.73 | -2.01 | 2 | 85.297 | 83.117 |
| lockup_q | fall | fall | lockup/Q | 300.88 | 306.9 | -1.96 | 2 | 67.948 | 66.616 |
| q_both | rise | rise | both/Q | 468.74 | 454.93 | 3.03 | 2 | 160.72 | 160.04 |
| q_both | fall | rise | both/Q | 413.46 | 405.67 | 1.92 | 2 | 132.72 | 132.2 |
| q_open | rise | rise | _09_/Q | 468.74 | 482.46 | -2.85 | 2 | 160.72 | 159.67 |
| q_open | fall | rise | _09_/Q | 413.46 | 423.26 | -2.31 | 1 | 132.72 | 131.96 |
| qn_both | rise | rise | both/Q_N | 363.63 | 364.23 | -0.167 | 2 | 176.22 | 176.01 |
| qn_both | fall | rise | both/Q_N | 406.29 | 407.12 | -0.205 | 2 | 173.17 | 173.3 |
| lockup/D | rise | rise | scan_first/Q | 303.96 | 302.78 | 0.389 | 2 | 62.446 | 57.753 |
| lockup/D | fall | rise | scan_first/Q | 308.05 | 307.08 | 0.315 | 2 | 54.309 | 50.382 |
| scan_q | rise | rise | scan_second/Q | 503.5 | 516.17 | -2.46 | 2 | 78.967 | 78.392 |
| scan_q | fall | rise | scan_second/Q | 429.92 | 438.73 | -2.01 | 1 | 67.939 | 66.039 |

Worst error -4.57 % at gated_q[1] rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 468.74 | 468.74 | 9.82e-05 |
| IOPATH _09_ CLK Q fall | 413.46 | 413.46 | 1.12e-05 |
| IOPATH _09_ RESET_B Q fall | 570.21 | 570.21 | 5.72e-05 |
| SETUP _10_ (posedge D) (posedge CLK) | 215.42 | 215.42 | 0.000114 |
| SETUP _10_ (negedge D) (posedge CLK) | 199.91 | 199.91 | 0.00022 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 183.32 | 183.32 | 9.27e-08 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -92.362 | -92.362 | 7.64e-09 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
