# Timed paths at ff_1p32V_m40C

Written by overdrive-audit paths from make paths on commit 95728ae.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ff_1p32V_m40C.lib, 12 cells, clock slew 80 ps, half period 1192 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 169.51 | 172.41 | -1.68 | 2 | 16.099 | 16.008 |
| _07_/D | fall | rise | _10_/Q | 153.2 | 154.95 | -1.13 | 3 | 13.957 | 14.075 |
| _12_/D | rise | rise | _11_/Q | 171.62 | 176.15 | -2.57 | 3 | 19.343 | 19.075 |
| _12_/D | fall | rise | _11_/Q | 155.64 | 158.24 | -1.64 | 2 | 16.867 | 16.555 |
| _06_/D | rise | rise | _12_/Q | 170.54 | 173.83 | -1.89 | 2 | 17.682 | 17.305 |
| _06_/D | fall | rise | _12_/Q | 154.29 | 156.1 | -1.16 | 2 | 15.261 | 14.906 |
| gated_q[0] | rise | rise | _07_/Q | 238.22 | 247.45 | -3.73 | 3 | 25.849 | 24.796 |
| gated_q[0] | fall | rise | _07_/Q | 222 | 228.5 | -2.84 | 2 | 22.046 | 21.565 |
| gated_q[1] | rise | rise | _08_/Q | 237.2 | 245.98 | -3.57 | 2 | 24.287 | 23.224 |
| gated_q[1] | fall | rise | _08_/Q | 220.97 | 227.24 | -2.76 | 2 | 20.772 | 20.122 |
| latch_q | rise | rise | _06_/Q | 298 | 303.54 | -1.83 | 2 | 32.345 | 32.098 |
| latch_q | fall | rise | _06_/Q | 267.63 | 271.34 | -1.37 | 2 | 27.095 | 26.993 |
| lockup_q | rise | fall | lockup/Q | 170.15 | 174.71 | -2.61 | 2 | 36.059 | 35.364 |
| lockup_q | fall | fall | lockup/Q | 139.21 | 142.59 | -2.37 | 2 | 28.331 | 27.874 |
| q_both | rise | rise | both/Q | 203.78 | 204.8 | -0.498 | 2 | 66.893 | 66.859 |
| q_both | fall | rise | both/Q | 185.71 | 186.14 | -0.235 | 2 | 55.098 | 55.042 |
| q_open | rise | rise | _09_/Q | 203.78 | 216.54 | -5.89 | 2 | 66.893 | 66.735 |
| q_open | fall | rise | _09_/Q | 185.71 | 193.9 | -4.22 | 1 | 55.098 | 54.964 |
| qn_both | rise | rise | both/Q_N | 168.44 | 168.92 | -0.285 | 2 | 75.258 | 75.172 |
| qn_both | fall | rise | both/Q_N | 183.58 | 184.6 | -0.554 | 2 | 73.407 | 73.363 |
| lockup/D | rise | rise | scan_first/Q | 140.93 | 141.63 | -0.492 | 2 | 26.515 | 27.559 |
| lockup/D | fall | rise | scan_first/Q | 142.69 | 143.72 | -0.717 | 2 | 22.331 | 22.689 |
| scan_q | rise | rise | scan_second/Q | 222.36 | 228.8 | -2.82 | 2 | 33.075 | 32.863 |
| scan_q | fall | rise | scan_second/Q | 193.65 | 198.22 | -2.31 | 1 | 27.799 | 27.587 |

Worst error -5.89 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 203.78 | 203.78 | 0.000208 |
| IOPATH _09_ CLK Q fall | 185.71 | 185.71 | 0.000128 |
| IOPATH _09_ RESET_B Q fall | 243.96 | 243.96 | 1.51e-05 |
| SETUP _10_ (posedge D) (posedge CLK) | 85.791 | 85.791 | 0.000406 |
| SETUP _10_ (negedge D) (posedge CLK) | 73.851 | 73.851 | 0.000521 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 80.83 | 80.83 | 4.98e-08 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -47.893 | -47.893 | 3.97e-08 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
