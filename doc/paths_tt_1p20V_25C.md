# Timed paths at tt_1p20V_25C

Written by overdrive-audit paths from make paths on commit 5386048.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_tt_1p20V_25C.lib, 12 cells, clock slew 80 ps, half period 1795 ps, ngspice run from the cache.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 250.36 | 251.46 | -0.436 | 2 | 26.616 | 22.918 |
| _07_/D | fall | rise | _10_/Q | 217.15 | 218.05 | -0.413 | 3 | 21.506 | 19.653 |
| _12_/D | rise | rise | _11_/Q | 255.12 | 256.87 | -0.681 | 3 | 34.029 | 27.106 |
| _12_/D | fall | rise | _11_/Q | 222.17 | 222.71 | -0.245 | 2 | 27.405 | 22.997 |
| _06_/D | rise | rise | _12_/Q | 252.01 | 253.46 | -0.573 | 2 | 29.056 | 24.602 |
| _06_/D | fall | rise | _12_/Q | 218.69 | 219.63 | -0.43 | 2 | 23.315 | 20.776 |
| gated_q[0] | rise | rise | _07_/Q | 365.52 | 367.97 | -0.666 | 3 | 39.828 | 36.672 |
| gated_q[0] | fall | rise | _07_/Q | 333.7 | 332.04 | 0.5 | 2 | 32.702 | 31.076 |
| gated_q[1] | rise | rise | _08_/Q | 363.71 | 365.8 | -0.572 | 2 | 36.668 | 34.4 |
| gated_q[1] | fall | rise | _08_/Q | 331.25 | 330.3 | 0.288 | 2 | 29.824 | 29.19 |
| latch_q | rise | rise | _06_/Q | 448.74 | 452.58 | -0.847 | 2 | 49.547 | 49.422 |
| latch_q | fall | rise | _06_/Q | 387 | 392.07 | -1.29 | 2 | 40.291 | 39.539 |
| lockup_q | rise | fall | lockup/Q | 250.07 | 255.34 | -2.06 | 2 | 54.861 | 53.465 |
| lockup_q | fall | fall | lockup/Q | 199.92 | 204.05 | -2.02 | 2 | 41.514 | 40.87 |
| q_both | rise | rise | both/Q | 300.77 | 301.33 | -0.187 | 2 | 103.46 | 103.39 |
| q_both | fall | rise | both/Q | 264.88 | 265.32 | -0.165 | 2 | 80.654 | 80.574 |
| q_open | rise | rise | _09_/Q | 300.77 | 319.65 | -5.91 | 2 | 103.46 | 103.18 |
| q_open | fall | rise | _09_/Q | 264.88 | 276.24 | -4.11 | 1 | 80.654 | 80.446 |
| qn_both | rise | rise | both/Q_N | 240.1 | 240.59 | -0.202 | 2 | 113.52 | 113.41 |
| qn_both | fall | rise | both/Q_N | 268.98 | 269.53 | -0.207 | 2 | 108.73 | 108.67 |
| lockup/D | rise | rise | scan_first/Q | 204.12 | 199.99 | 2.06 | 2 | 44.42 | 38.167 |
| lockup/D | fall | rise | scan_first/Q | 210.71 | 205.25 | 2.66 | 2 | 37.473 | 32.502 |
| scan_q | rise | rise | scan_second/Q | 327.79 | 336.51 | -2.59 | 2 | 50.84 | 50.488 |
| scan_q | fall | rise | scan_second/Q | 280.2 | 286.35 | -2.15 | 1 | 41.479 | 40.406 |

Worst error -5.91 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 300.77 | 300.77 | 3.2e-05 |
| IOPATH _09_ CLK Q fall | 264.88 | 264.88 | 8.79e-05 |
| IOPATH _09_ RESET_B Q fall | 354.22 | 354.22 | 0.000126 |
| SETUP _10_ (posedge D) (posedge CLK) | 124.47 | 124.47 | 7.04e-05 |
| SETUP _10_ (negedge D) (posedge CLK) | 123.14 | 123.14 | 0.000375 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
