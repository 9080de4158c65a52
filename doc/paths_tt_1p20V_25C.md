# Timed paths at tt_1p20V_25C

Written by overdrive-audit paths from make paths on commit 95728ae.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_tt_1p20V_25C.lib, 12 cells, clock slew 80 ps, half period 1780 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 248.32 | 251.46 | -1.25 | 2 | 23.582 | 22.928 |
| _07_/D | fall | rise | _10_/Q | 215.38 | 218.05 | -1.22 | 3 | 19.428 | 19.638 |
| _12_/D | rise | rise | _11_/Q | 251.62 | 256.87 | -2.05 | 3 | 28.478 | 27.139 |
| _12_/D | fall | rise | _11_/Q | 218.35 | 222.71 | -1.96 | 2 | 22.912 | 23.002 |
| _06_/D | rise | rise | _12_/Q | 249.66 | 253.46 | -1.5 | 2 | 25.575 | 24.597 |
| _06_/D | fall | rise | _12_/Q | 216.49 | 219.64 | -1.43 | 2 | 20.731 | 20.773 |
| gated_q[0] | rise | rise | _07_/Q | 350.86 | 367.96 | -4.65 | 3 | 38.597 | 36.642 |
| gated_q[0] | fall | rise | _07_/Q | 318.84 | 332.04 | -3.98 | 2 | 31.655 | 31.076 |
| gated_q[1] | rise | rise | _08_/Q | 349.75 | 365.79 | -4.38 | 2 | 36.675 | 34.359 |
| gated_q[1] | fall | rise | _08_/Q | 317.27 | 330.29 | -3.94 | 2 | 29.818 | 29.196 |
| latch_q | rise | rise | _06_/Q | 445 | 452.57 | -1.67 | 2 | 49.556 | 49.423 |
| latch_q | fall | rise | _06_/Q | 383.79 | 392.07 | -2.11 | 2 | 40.305 | 39.526 |
| lockup_q | rise | fall | lockup/Q | 250.07 | 255.34 | -2.06 | 2 | 54.87 | 53.439 |
| lockup_q | fall | fall | lockup/Q | 199.92 | 204.05 | -2.02 | 2 | 41.512 | 40.871 |
| q_both | rise | rise | both/Q | 300.78 | 301.33 | -0.184 | 2 | 103.46 | 103.4 |
| q_both | fall | rise | both/Q | 264.88 | 265.32 | -0.165 | 2 | 80.646 | 80.578 |
| q_open | rise | rise | _09_/Q | 300.78 | 319.66 | -5.91 | 2 | 103.46 | 103.17 |
| q_open | fall | rise | _09_/Q | 264.88 | 276.24 | -4.11 | 1 | 80.646 | 80.447 |
| qn_both | rise | rise | both/Q_N | 240.1 | 240.59 | -0.203 | 2 | 113.52 | 113.41 |
| qn_both | fall | rise | both/Q_N | 268.98 | 269.54 | -0.207 | 2 | 108.73 | 108.67 |
| lockup/D | rise | rise | scan_first/Q | 197.38 | 200.2 | -1.41 | 2 | 37.122 | 38.502 |
| lockup/D | fall | rise | scan_first/Q | 203.45 | 205.25 | -0.874 | 2 | 31.617 | 32.519 |
| scan_q | rise | rise | scan_second/Q | 327.8 | 336.5 | -2.58 | 2 | 50.839 | 50.483 |
| scan_q | fall | rise | scan_second/Q | 280.2 | 286.35 | -2.15 | 1 | 41.478 | 40.411 |

Worst error -5.91 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 300.78 | 300.78 | 0.000112 |
| IOPATH _09_ CLK Q fall | 264.88 | 264.89 | 0.000142 |
| IOPATH _09_ RESET_B Q fall | 354.26 | 354.26 | 3.7e-05 |
| SETUP _10_ (posedge D) (posedge CLK) | 124.84 | 124.84 | 0.000354 |
| SETUP _10_ (negedge D) (posedge CLK) | 124.69 | 124.69 | 0.000156 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 114.15 | 114.15 | 1.28e-07 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -65.37 | -65.37 | 1.84e-09 |

Worst SDF entry SETUP _10_ (posedge D) (posedge CLK): pass.
