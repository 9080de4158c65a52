# Timed paths at tt_1p20V_25C

Written by overdrive-audit paths from make paths on commit e270235.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_tt_1p20V_25C.lib, 12 cells, clock slew 80 ps, half period 1780 ps, ngspice run from the cache.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 248.31 | 251.45 | -1.25 | 2 | 23.588 | 22.93 |
| _07_/D | fall | rise | _10_/Q | 215.38 | 218.05 | -1.23 | 3 | 19.423 | 19.622 |
| _12_/D | rise | rise | _11_/Q | 251.62 | 256.87 | -2.05 | 3 | 28.473 | 27.139 |
| _12_/D | fall | rise | _11_/Q | 218.34 | 222.71 | -1.96 | 2 | 22.905 | 23.003 |
| _06_/D | rise | rise | _12_/Q | 249.66 | 253.46 | -1.5 | 2 | 25.577 | 24.596 |
| _06_/D | fall | rise | _12_/Q | 216.49 | 219.64 | -1.44 | 2 | 20.725 | 20.777 |
| gated_q[0] | rise | rise | _07_/Q | 350.85 | 367.97 | -4.65 | 3 | 38.594 | 36.671 |
| gated_q[0] | fall | rise | _07_/Q | 318.84 | 332.04 | -3.98 | 2 | 31.659 | 31.073 |
| gated_q[1] | rise | rise | _08_/Q | 349.75 | 365.78 | -4.38 | 2 | 36.667 | 34.407 |
| gated_q[1] | fall | rise | _08_/Q | 317.27 | 330.3 | -3.95 | 2 | 29.821 | 29.169 |
| latch_q | rise | rise | _06_/Q | 445 | 452.58 | -1.68 | 2 | 49.547 | 49.452 |
| latch_q | fall | rise | _06_/Q | 383.78 | 392.07 | -2.11 | 2 | 40.291 | 39.537 |
| lockup_q | rise | fall | lockup/Q | 250.07 | 255.34 | -2.06 | 2 | 54.861 | 53.445 |
| lockup_q | fall | fall | lockup/Q | 199.92 | 204.04 | -2.02 | 2 | 41.514 | 40.869 |
| q_both | rise | rise | both/Q | 300.77 | 301.33 | -0.185 | 2 | 103.46 | 103.4 |
| q_both | fall | rise | both/Q | 264.88 | 265.33 | -0.167 | 2 | 80.654 | 80.579 |
| q_open | rise | rise | _09_/Q | 300.77 | 319.66 | -5.91 | 2 | 103.46 | 103.18 |
| q_open | fall | rise | _09_/Q | 264.88 | 276.23 | -4.11 | 1 | 80.654 | 80.447 |
| qn_both | rise | rise | both/Q_N | 240.1 | 240.59 | -0.205 | 2 | 113.52 | 113.41 |
| qn_both | fall | rise | both/Q_N | 268.98 | 269.53 | -0.205 | 2 | 108.73 | 108.67 |
| lockup/D | rise | rise | scan_first/Q | 197.37 | 200.2 | -1.41 | 2 | 37.122 | 38.506 |
| lockup/D | fall | rise | scan_first/Q | 203.45 | 205.25 | -0.876 | 2 | 31.631 | 32.51 |
| scan_q | rise | rise | scan_second/Q | 327.79 | 336.5 | -2.59 | 2 | 50.84 | 50.482 |
| scan_q | fall | rise | scan_second/Q | 280.2 | 286.34 | -2.14 | 1 | 41.48 | 40.412 |

Worst error -5.91 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 300.77 | 300.77 | 3.2e-05 |
| IOPATH _09_ CLK Q fall | 264.88 | 264.88 | 8.79e-05 |
| IOPATH _09_ RESET_B Q fall | 354.22 | 354.22 | 0.000126 |
| SETUP _10_ (posedge D) (posedge CLK) | 124.47 | 124.47 | 7.04e-05 |
| SETUP _10_ (negedge D) (posedge CLK) | 123.14 | 123.14 | 0.000375 |
| SETUP scan_second (posedge SET_B) (posedge RESET_B) | 113.7 | 113.7 | 3.21e-07 |
| HOLD scan_second (posedge SET_B) (posedge RESET_B) | -68.732 | -68.732 | 5.54e-08 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
