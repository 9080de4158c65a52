# Timed paths at ss_1p08V_125C

Written by overdrive-audit paths from make paths on commit 5386048.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ss_1p08V_125C.lib, 12 cells, clock slew 80 ps, half period 2750 ps, ngspice run from the cache.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 374.67 | 375.76 | -0.29 | 2 | 40.334 | 34.554 |
| _07_/D | fall | rise | _10_/Q | 327.21 | 328.04 | -0.253 | 3 | 33.472 | 30.131 |
| _12_/D | rise | rise | _11_/Q | 382.08 | 383.82 | -0.453 | 3 | 51.131 | 40.456 |
| _12_/D | fall | rise | _11_/Q | 334.69 | 335.13 | -0.129 | 2 | 42.548 | 35.277 |
| _06_/D | rise | rise | _12_/Q | 377.16 | 378.66 | -0.398 | 2 | 43.796 | 36.818 |
| _06_/D | fall | rise | _12_/Q | 329.51 | 330.36 | -0.257 | 2 | 36.265 | 31.875 |
| gated_q[0] | rise | rise | _07_/Q | 561.54 | 565.87 | -0.764 | 3 | 61.012 | 56.131 |
| gated_q[0] | fall | rise | _07_/Q | 516.15 | 515.19 | 0.187 | 2 | 51.993 | 49.321 |
| gated_q[1] | rise | rise | _08_/Q | 558.83 | 562.56 | -0.665 | 2 | 56.373 | 52.955 |
| gated_q[1] | fall | rise | _08_/Q | 512.51 | 512.48 | 0.00592 | 2 | 47.576 | 46.487 |
| latch_q | rise | rise | _06_/Q | 687.36 | 693.68 | -0.911 | 2 | 76.882 | 76.766 |
| latch_q | fall | rise | _06_/Q | 599.91 | 606.28 | -1.05 | 2 | 66.081 | 64.609 |
| lockup_q | rise | fall | lockup/Q | 378.01 | 385.74 | -2 | 2 | 85.306 | 83.119 |
| lockup_q | fall | fall | lockup/Q | 300.89 | 306.89 | -1.96 | 2 | 67.932 | 66.63 |
| q_both | rise | rise | both/Q | 454.68 | 454.96 | -0.0597 | 2 | 160.12 | 160.04 |
| q_both | fall | rise | both/Q | 405.54 | 405.67 | -0.0316 | 2 | 132.32 | 132.2 |
| q_open | rise | rise | _09_/Q | 454.68 | 482.46 | -5.76 | 2 | 160.12 | 159.67 |
| q_open | fall | rise | _09_/Q | 405.54 | 423.25 | -4.18 | 1 | 132.32 | 131.96 |
| qn_both | rise | rise | both/Q_N | 364.04 | 364.23 | -0.0538 | 2 | 176.17 | 176.01 |
| qn_both | fall | rise | both/Q_N | 406.83 | 407.12 | -0.0697 | 2 | 173.39 | 173.3 |
| lockup/D | rise | rise | scan_first/Q | 309.13 | 302.78 | 2.1 | 2 | 68.009 | 57.76 |
| lockup/D | fall | rise | scan_first/Q | 312.92 | 307.08 | 1.9 | 2 | 58.948 | 50.355 |
| scan_q | rise | rise | scan_second/Q | 503.51 | 516.17 | -2.45 | 2 | 78.986 | 78.401 |
| scan_q | fall | rise | scan_second/Q | 429.92 | 438.73 | -2.01 | 1 | 67.948 | 66.042 |

Worst error -5.76 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 454.68 | 454.68 | 8.82e-05 |
| IOPATH _09_ CLK Q fall | 405.54 | 405.54 | 0.000116 |
| IOPATH _09_ RESET_B Q fall | 555.28 | 555.28 | 6.51e-07 |
| SETUP _10_ (posedge D) (posedge CLK) | 215 | 215 | 0.000177 |
| SETUP _10_ (negedge D) (posedge CLK) | 199.49 | 199.49 | 9.36e-05 |

Worst SDF entry SETUP _10_ (posedge D) (posedge CLK): pass.
