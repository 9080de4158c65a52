# Timed paths at ss_1p08V_125C

Written by overdrive-audit paths from make paths on commit e270235.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ss_1p08V_125C.lib, 12 cells, clock slew 80 ps, half period 2727 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 371.56 | 375.76 | -1.12 | 2 | 36.011 | 34.564 |
| _07_/D | fall | rise | _10_/Q | 324.5 | 328.04 | -1.08 | 3 | 30.234 | 30.145 |
| _12_/D | rise | rise | _11_/Q | 376.53 | 383.81 | -1.9 | 3 | 42.922 | 40.476 |
| _12_/D | fall | rise | _11_/Q | 328.93 | 335.13 | -1.85 | 2 | 35.593 | 35.272 |
| _06_/D | rise | rise | _12_/Q | 373.57 | 378.66 | -1.34 | 2 | 38.814 | 36.82 |
| _06_/D | fall | rise | _12_/Q | 326.18 | 330.36 | -1.27 | 2 | 32.27 | 31.877 |
| gated_q[0] | rise | rise | _07_/Q | 538.91 | 565.86 | -4.76 | 3 | 59.183 | 56.133 |
| gated_q[0] | fall | rise | _07_/Q | 493.26 | 515.21 | -4.26 | 2 | 50.366 | 49.298 |
| gated_q[1] | rise | rise | _08_/Q | 537.27 | 562.57 | -4.5 | 2 | 56.372 | 52.965 |
| gated_q[1] | fall | rise | _08_/Q | 490.95 | 512.47 | -4.2 | 2 | 47.582 | 46.48 |
| latch_q | rise | rise | _06_/Q | 681.57 | 693.68 | -1.74 | 2 | 76.882 | 76.76 |
| latch_q | fall | rise | _06_/Q | 594.84 | 606.26 | -1.88 | 2 | 66.081 | 64.581 |
| lockup_q | rise | fall | lockup/Q | 378.01 | 385.75 | -2.01 | 2 | 85.306 | 83.118 |
| lockup_q | fall | fall | lockup/Q | 300.89 | 306.9 | -1.96 | 2 | 67.932 | 66.632 |
| q_both | rise | rise | both/Q | 454.68 | 454.95 | -0.0595 | 2 | 160.12 | 160.04 |
| q_both | fall | rise | both/Q | 405.54 | 405.67 | -0.0323 | 2 | 132.32 | 132.19 |
| q_open | rise | rise | _09_/Q | 454.68 | 482.46 | -5.76 | 2 | 160.12 | 159.67 |
| q_open | fall | rise | _09_/Q | 405.54 | 423.26 | -4.19 | 1 | 132.32 | 131.96 |
| qn_both | rise | rise | both/Q_N | 364.04 | 364.23 | -0.0542 | 2 | 176.17 | 176.01 |
| qn_both | fall | rise | both/Q_N | 406.83 | 407.12 | -0.0713 | 2 | 173.39 | 173.3 |
| lockup/D | rise | rise | scan_first/Q | 303.97 | 302.79 | 0.39 | 2 | 62.505 | 57.758 |
| lockup/D | fall | rise | scan_first/Q | 308.07 | 307.09 | 0.319 | 2 | 54.289 | 50.383 |
| scan_q | rise | rise | scan_second/Q | 503.51 | 516.17 | -2.45 | 2 | 78.986 | 78.395 |
| scan_q | fall | rise | scan_second/Q | 429.92 | 438.74 | -2.01 | 1 | 67.949 | 66.039 |

Worst error -5.76 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 454.68 | 454.68 | 8.82e-05 |
| IOPATH _09_ CLK Q fall | 405.54 | 405.54 | 0.000116 |
| IOPATH _09_ RESET_B Q fall | 555.28 | 555.28 | 2.69e-05 |
| SETUP _10_ (posedge D) (posedge CLK) | 215 | 215 | 0.000177 |
| SETUP _10_ (negedge D) (posedge CLK) | 199.49 | 199.49 | 9.36e-05 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 182.28 | 182.28 | 6.59e-08 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -95.437 | -95.437 | 1.47e-08 |

Worst SDF entry SETUP _10_ (posedge D) (posedge CLK): pass.
