# Timed paths at tt_1p20V_25C

Written by overdrive-audit paths from make paths on commit c3cc20b.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_tt_1p20V_25C.lib, 12 cells, clock slew 80 ps, half period 1756 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 240.72 | 251.45 | -4.27 | 2 | 23.37 | 22.921 |
| _07_/D | fall | rise | _10_/Q | 211.28 | 218.05 | -3.11 | 3 | 19.491 | 19.651 |
| _12_/D | rise | rise | _11_/Q | 247.17 | 256.87 | -3.78 | 3 | 27.652 | 27.112 |
| _12_/D | fall | rise | _11_/Q | 216.46 | 222.71 | -2.81 | 2 | 22.984 | 23.002 |
| _06_/D | rise | rise | _12_/Q | 243.67 | 253.46 | -3.86 | 2 | 25.067 | 24.598 |
| _06_/D | fall | rise | _12_/Q | 213.44 | 219.64 | -2.82 | 2 | 20.77 | 20.773 |
| gated_q[0] | rise | rise | _07_/Q | 351.81 | 367.96 | -4.39 | 3 | 38.048 | 36.671 |
| gated_q[0] | fall | rise | _07_/Q | 319.56 | 332.04 | -3.76 | 2 | 31.682 | 31.069 |
| gated_q[1] | rise | rise | _08_/Q | 349.62 | 365.79 | -4.42 | 2 | 35.962 | 34.408 |
| gated_q[1] | fall | rise | _08_/Q | 317.56 | 330.3 | -3.86 | 2 | 29.874 | 29.186 |
| latch_q | rise | rise | _06_/Q | 438.81 | 452.57 | -3.04 | 2 | 49.556 | 49.423 |
| latch_q | fall | rise | _06_/Q | 380.76 | 392.06 | -2.88 | 2 | 40.305 | 39.539 |
| lockup_q | rise | fall | lockup/Q | 250.07 | 255.34 | -2.06 | 2 | 54.87 | 53.457 |
| lockup_q | fall | fall | lockup/Q | 199.92 | 204.05 | -2.03 | 2 | 41.512 | 40.857 |
| q_both | rise | rise | both/Q | 310.29 | 301.32 | 2.98 | 2 | 103.46 | 103.4 |
| q_both | fall | rise | both/Q | 269.96 | 265.32 | 1.75 | 2 | 80.644 | 80.578 |
| q_open | rise | rise | _09_/Q | 310.29 | 319.66 | -2.93 | 2 | 103.46 | 103.17 |
| q_open | fall | rise | _09_/Q | 269.96 | 276.24 | -2.27 | 1 | 80.644 | 80.446 |
| qn_both | rise | rise | both/Q_N | 239.83 | 240.59 | -0.316 | 2 | 113.51 | 113.41 |
| qn_both | fall | rise | both/Q_N | 268.6 | 269.53 | -0.345 | 2 | 108.56 | 108.67 |
| lockup/D | rise | rise | scan_first/Q | 197.38 | 200.2 | -1.41 | 2 | 37.122 | 38.51 |
| lockup/D | fall | rise | scan_first/Q | 203.45 | 205.25 | -0.875 | 2 | 31.617 | 32.488 |
| scan_q | rise | rise | scan_second/Q | 327.8 | 336.5 | -2.59 | 2 | 50.839 | 50.488 |
| scan_q | fall | rise | scan_second/Q | 280.2 | 286.35 | -2.14 | 1 | 41.478 | 40.41 |

Worst error -4.42 % at gated_q[1] rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 310.29 | 310.29 | 9.57e-05 |
| IOPATH _09_ CLK Q fall | 269.96 | 269.96 | 0.000145 |
| IOPATH _09_ RESET_B Q fall | 363.44 | 363.44 | 3.74e-05 |
| SETUP _10_ (posedge D) (posedge CLK) | 124.84 | 124.84 | 0.000354 |
| SETUP _10_ (negedge D) (posedge CLK) | 124.69 | 124.69 | 0.000156 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 114.15 | 114.15 | 1.28e-07 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -65.37 | -65.37 | 1.84e-09 |

Worst SDF entry SETUP _10_ (posedge D) (posedge CLK): pass.
