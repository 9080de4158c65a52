# Timed paths at ff_1p32V_m40C

Written by overdrive-audit paths from make paths on commit c3cc20b.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ff_1p32V_m40C.lib, 12 cells, clock slew 80 ps, half period 1182 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 165.56 | 172.41 | -3.98 | 2 | 16.303 | 16.008 |
| _07_/D | fall | rise | _10_/Q | 150.24 | 154.95 | -3.04 | 3 | 13.87 | 14.077 |
| _12_/D | rise | rise | _11_/Q | 170.1 | 176.15 | -3.44 | 3 | 19.279 | 19.069 |
| _12_/D | fall | rise | _11_/Q | 154.03 | 158.24 | -2.66 | 2 | 16.448 | 16.551 |
| _06_/D | rise | rise | _12_/Q | 168 | 173.84 | -3.36 | 2 | 17.809 | 17.281 |
| _06_/D | fall | rise | _12_/Q | 152.1 | 156.1 | -2.56 | 2 | 15.064 | 14.907 |
| gated_q[0] | rise | rise | _07_/Q | 239.2 | 247.45 | -3.34 | 3 | 25.341 | 24.793 |
| gated_q[0] | fall | rise | _07_/Q | 222.36 | 228.5 | -2.69 | 2 | 21.656 | 21.562 |
| gated_q[1] | rise | rise | _08_/Q | 237.58 | 245.98 | -3.41 | 2 | 23.867 | 23.236 |
| gated_q[1] | fall | rise | _08_/Q | 220.84 | 227.24 | -2.82 | 2 | 20.329 | 20.122 |
| latch_q | rise | rise | _06_/Q | 295.49 | 303.55 | -2.65 | 2 | 32.345 | 32.052 |
| latch_q | fall | rise | _06_/Q | 265.37 | 271.34 | -2.2 | 2 | 27.095 | 26.995 |
| lockup_q | rise | fall | lockup/Q | 170.15 | 174.71 | -2.61 | 2 | 36.059 | 35.381 |
| lockup_q | fall | fall | lockup/Q | 139.21 | 142.59 | -2.38 | 2 | 28.331 | 27.862 |
| q_both | rise | rise | both/Q | 210.29 | 204.79 | 2.69 | 2 | 66.894 | 66.862 |
| q_both | fall | rise | both/Q | 189.25 | 186.14 | 1.67 | 2 | 55.098 | 55.043 |
| q_open | rise | rise | _09_/Q | 210.29 | 216.54 | -2.88 | 2 | 66.894 | 66.736 |
| q_open | fall | rise | _09_/Q | 189.25 | 193.9 | -2.4 | 1 | 55.098 | 54.964 |
| qn_both | rise | rise | both/Q_N | 168.24 | 168.92 | -0.399 | 2 | 75.192 | 75.175 |
| qn_both | fall | rise | both/Q_N | 183.31 | 184.6 | -0.7 | 2 | 73.28 | 73.363 |
| lockup/D | rise | rise | scan_first/Q | 140.93 | 141.63 | -0.49 | 2 | 26.515 | 27.553 |
| lockup/D | fall | rise | scan_first/Q | 142.69 | 143.72 | -0.718 | 2 | 22.331 | 22.688 |
| scan_q | rise | rise | scan_second/Q | 222.36 | 228.8 | -2.81 | 2 | 33.075 | 32.863 |
| scan_q | fall | rise | scan_second/Q | 193.65 | 198.22 | -2.31 | 1 | 27.799 | 27.596 |

Worst error -3.98 % at _07_/D rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 210.29 | 210.29 | 0.000184 |
| IOPATH _09_ CLK Q fall | 189.25 | 189.25 | 7.8e-05 |
| IOPATH _09_ RESET_B Q fall | 250.89 | 250.89 | 6.57e-05 |
| SETUP _10_ (posedge D) (posedge CLK) | 85.791 | 85.791 | 0.000406 |
| SETUP _10_ (negedge D) (posedge CLK) | 73.851 | 73.851 | 0.000521 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 80.83 | 80.83 | 4.98e-08 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -47.893 | -47.893 | 3.97e-08 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
