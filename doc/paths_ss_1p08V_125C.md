# Timed paths at ss_1p08V_125C

Written by overdrive-audit paths from make paths on commit c3cc20b.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ss_1p08V_125C.lib, 12 cells, clock slew 80 ps, half period 2687 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 359.67 | 375.76 | -4.28 | 2 | 35.676 | 34.564 |
| _07_/D | fall | rise | _10_/Q | 316.7 | 328.04 | -3.46 | 3 | 30.421 | 30.146 |
| _12_/D | rise | rise | _11_/Q | 369.31 | 383.82 | -3.78 | 3 | 41.973 | 40.476 |
| _12_/D | fall | rise | _11_/Q | 324.46 | 335.13 | -3.18 | 2 | 36.024 | 35.278 |
| _06_/D | rise | rise | _12_/Q | 363.96 | 378.67 | -3.88 | 2 | 38.197 | 36.817 |
| _06_/D | fall | rise | _12_/Q | 319.65 | 330.36 | -3.24 | 2 | 32.549 | 31.878 |
| gated_q[0] | rise | rise | _07_/Q | 539.99 | 565.85 | -4.57 | 3 | 58.489 | 56.133 |
| gated_q[0] | fall | rise | _07_/Q | 494.1 | 515.21 | -4.1 | 2 | 50.503 | 49.296 |
| gated_q[1] | rise | rise | _08_/Q | 536.82 | 562.57 | -4.58 | 2 | 55.507 | 52.964 |
| gated_q[1] | fall | rise | _08_/Q | 491.11 | 512.46 | -4.17 | 2 | 47.853 | 46.485 |
| latch_q | rise | rise | _06_/Q | 671.7 | 693.67 | -3.17 | 2 | 76.882 | 76.761 |
| latch_q | fall | rise | _06_/Q | 588.41 | 606.25 | -2.94 | 2 | 66.065 | 64.588 |
| lockup_q | rise | fall | lockup/Q | 377.99 | 385.75 | -2.01 | 2 | 85.297 | 83.119 |
| lockup_q | fall | fall | lockup/Q | 300.88 | 306.91 | -1.97 | 2 | 67.948 | 66.626 |
| q_both | rise | rise | both/Q | 468.74 | 454.94 | 3.03 | 2 | 160.11 | 160.04 |
| q_both | fall | rise | both/Q | 413.46 | 405.67 | 1.92 | 2 | 132.31 | 132.2 |
| q_open | rise | rise | _09_/Q | 468.74 | 482.46 | -2.85 | 2 | 160.11 | 159.67 |
| q_open | fall | rise | _09_/Q | 413.46 | 423.26 | -2.31 | 1 | 132.31 | 131.96 |
| qn_both | rise | rise | both/Q_N | 363.63 | 364.23 | -0.167 | 2 | 176.22 | 176.01 |
| qn_both | fall | rise | both/Q_N | 406.29 | 407.13 | -0.207 | 2 | 173.17 | 173.3 |
| lockup/D | rise | rise | scan_first/Q | 303.96 | 302.79 | 0.387 | 2 | 62.446 | 57.756 |
| lockup/D | fall | rise | scan_first/Q | 308.05 | 307.08 | 0.315 | 2 | 54.309 | 50.381 |
| scan_q | rise | rise | scan_second/Q | 503.5 | 516.17 | -2.46 | 2 | 78.967 | 78.392 |
| scan_q | fall | rise | scan_second/Q | 429.92 | 438.74 | -2.01 | 1 | 67.939 | 66.039 |

Worst error -4.58 % at gated_q[1] rise, against a limit of 10 %: pass.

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
