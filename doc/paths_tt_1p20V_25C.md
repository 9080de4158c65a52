# Timed paths at tt_1p20V_25C

Written by overdrive-audit paths.

OpenSTA against ngspice on tests/cases/paths/paths.v mapped with build/lib/overdrive_tt_1p20V_25C.lib, 12 cells, clock slew 80 ps, half period 1796 ps, ngspice run afresh.
Delays are from the launching clock edge at the clock port; slews are printed and not gated.

| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| _07_/D | rise | rise | _10_/Q | 250.43 | 251.46 | -0.409 | 2 | 26.64 | 22.93 |
| _07_/D | fall | rise | _10_/Q | 217.19 | 218.05 | -0.395 | 3 | 21.518 | 19.644 |
| _12_/D | rise | rise | _11_/Q | 255.16 | 256.87 | -0.667 | 3 | 34.018 | 27.113 |
| _12_/D | fall | rise | _11_/Q | 222.22 | 222.71 | -0.221 | 2 | 27.427 | 23.003 |
| _06_/D | rise | rise | _12_/Q | 252.09 | 253.46 | -0.541 | 2 | 29.081 | 24.596 |
| _06_/D | fall | rise | _12_/Q | 218.74 | 219.64 | -0.41 | 2 | 23.33 | 20.776 |
| gated_q[0] | rise | rise | _07_/Q | 365.54 | 367.97 | -0.661 | 3 | 39.828 | 36.672 |
| gated_q[0] | fall | rise | _07_/Q | 333.75 | 332.03 | 0.518 | 2 | 32.728 | 31.069 |
| gated_q[1] | rise | rise | _08_/Q | 363.74 | 365.79 | -0.561 | 2 | 36.663 | 34.406 |
| gated_q[1] | fall | rise | _08_/Q | 331.3 | 330.3 | 0.304 | 2 | 29.846 | 29.181 |
| latch_q | rise | rise | _06_/Q | 448.83 | 452.59 | -0.829 | 2 | 49.547 | 49.454 |
| latch_q | fall | rise | _06_/Q | 387.06 | 392.07 | -1.28 | 2 | 40.291 | 39.54 |
| lockup_q | rise | fall | lockup/Q | 250.07 | 255.35 | -2.06 | 2 | 54.861 | 53.439 |
| lockup_q | fall | fall | lockup/Q | 199.92 | 204.05 | -2.02 | 2 | 41.514 | 40.87 |
| q_both | rise | rise | both/Q | 300.96 | 301.33 | -0.125 | 2 | 103.59 | 103.4 |
| q_both | fall | rise | both/Q | 264.92 | 265.32 | -0.152 | 2 | 80.762 | 80.58 |
| q_open | rise | rise | _09_/Q | 300.96 | 319.66 | -5.85 | 2 | 103.59 | 103.18 |
| q_open | fall | rise | _09_/Q | 264.92 | 276.24 | -4.1 | 1 | 80.762 | 80.447 |
| qn_both | rise | rise | both/Q_N | 239.75 | 240.59 | -0.349 | 2 | 113.62 | 113.41 |
| qn_both | fall | rise | both/Q_N | 268.23 | 269.53 | -0.486 | 2 | 108.58 | 108.67 |
| lockup/D | rise | rise | scan_first/Q | 204.12 | 199.99 | 2.06 | 2 | 44.42 | 38.169 |
| lockup/D | fall | rise | scan_first/Q | 210.71 | 205.25 | 2.66 | 2 | 37.469 | 32.495 |
| scan_q | rise | rise | scan_second/Q | 327.79 | 336.5 | -2.59 | 2 | 50.84 | 50.482 |
| scan_q | fall | rise | scan_second/Q | 280.2 | 286.35 | -2.15 | 1 | 41.479 | 40.412 |

Worst error -5.85 % at q_open rise, against a limit of 10 %: pass.

SDF entries against the library tables at the stated slews and the net's load (limit 0.1 %):

| Entry | SDF (ps) | Table (ps) | Error (%) |
|---|---|---|---|
| IOPATH _09_ CLK Q rise | 300.96 | 300.96 | 4.27e-05 |
| IOPATH _09_ CLK Q fall | 264.92 | 264.92 | 2.08e-05 |
| IOPATH _09_ RESET_B Q fall | 354.21 | 354.21 | 6.35e-06 |
| SETUP _10_ (posedge D) (posedge CLK) | 124.47 | 124.47 | 7.04e-05 |
| SETUP _10_ (negedge D) (posedge CLK) | 123.14 | 123.14 | 0.000375 |

Worst SDF entry SETUP _10_ (negedge D) (posedge CLK): pass.
