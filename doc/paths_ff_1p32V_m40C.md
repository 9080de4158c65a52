# Timed paths at ff_1p32V_m40C

Written by overdrive-audit paths from make paths on commit 5386048.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_ff_1p32V_m40C.lib, 12 cells, clock slew 80 ps, half period 1199 ps, ngspice run from the cache.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 170.68 | 172.41 | -1 | 2 | 17.921 | 15.984 |
| _07_/D | fall | rise | _10_/Q | 154.45 | 154.96 | -0.325 | 3 | 15.449 | 14.075 |
| _12_/D | rise | rise | _11_/Q | 173.97 | 176.15 | -1.24 | 3 | 22.953 | 19.067 |
| _12_/D | fall | rise | _11_/Q | 158 | 158.24 | -0.154 | 2 | 19.735 | 16.564 |
| _06_/D | rise | rise | _12_/Q | 171.69 | 173.84 | -1.24 | 2 | 19.461 | 17.285 |
| _06_/D | fall | rise | _12_/Q | 155.65 | 156.11 | -0.294 | 2 | 16.872 | 14.905 |
| gated_q[0] | rise | rise | _07_/Q | 246.26 | 247.45 | -0.483 | 3 | 26.748 | 24.798 |
| gated_q[0] | fall | rise | _07_/Q | 230.19 | 228.49 | 0.743 | 2 | 22.669 | 21.564 |
| gated_q[1] | rise | rise | _08_/Q | 244.66 | 245.97 | -0.536 | 2 | 24.289 | 23.236 |
| gated_q[1] | fall | rise | _08_/Q | 228.65 | 227.24 | 0.621 | 2 | 20.773 | 20.122 |
| latch_q | rise | rise | _06_/Q | 299.72 | 303.55 | -1.26 | 2 | 32.348 | 32.054 |
| latch_q | fall | rise | _06_/Q | 269.55 | 271.35 | -0.662 | 2 | 27.095 | 26.995 |
| lockup_q | rise | fall | lockup/Q | 170.16 | 174.72 | -2.61 | 2 | 36.058 | 35.378 |
| lockup_q | fall | fall | lockup/Q | 139.21 | 142.59 | -2.37 | 2 | 28.331 | 27.873 |
| q_both | rise | rise | both/Q | 203.78 | 204.8 | -0.499 | 2 | 66.893 | 66.862 |
| q_both | fall | rise | both/Q | 185.71 | 186.14 | -0.235 | 2 | 55.097 | 55.042 |
| q_open | rise | rise | _09_/Q | 203.78 | 216.54 | -5.89 | 2 | 66.893 | 66.735 |
| q_open | fall | rise | _09_/Q | 185.71 | 193.9 | -4.22 | 1 | 55.097 | 54.967 |
| qn_both | rise | rise | both/Q_N | 168.44 | 168.92 | -0.285 | 2 | 75.257 | 75.172 |
| qn_both | fall | rise | both/Q_N | 183.58 | 184.6 | -0.555 | 2 | 73.406 | 73.361 |
| lockup/D | rise | rise | scan_first/Q | 145.29 | 141.49 | 2.69 | 2 | 30.459 | 27.326 |
| lockup/D | fall | rise | scan_first/Q | 147.55 | 143.72 | 2.66 | 2 | 25.818 | 22.689 |
| scan_q | rise | rise | scan_second/Q | 222.36 | 228.8 | -2.81 | 2 | 33.074 | 32.863 |
| scan_q | fall | rise | scan_second/Q | 193.65 | 198.22 | -2.31 | 1 | 27.799 | 27.597 |

Worst error -5.89 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 203.78 | 203.78 | 0.000178 |
| IOPATH _09_ CLK Q fall | 185.71 | 185.71 | 0.000215 |
| IOPATH _09_ RESET_B Q fall | 243.96 | 243.96 | 0.000151 |
| SETUP _10_ (posedge D) (posedge CLK) | 85.523 | 85.523 | 0.000561 |
| SETUP _10_ (negedge D) (posedge CLK) | 73.59 | 73.59 | 0.000608 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
