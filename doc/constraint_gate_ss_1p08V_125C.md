# Constraint gate at ss_1p08V_125C

Every gate point must pass at the interpolated value plus the band of 5 percent or 2 ps, taken at the interpolated value, and fail at it less the band. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 26 | 0 | 1663 | 7.03, 19 | 3873 | 10430 (1431) | 28776 (2862) | 9 (9, 9130) | none |
| non_seq_hold | 1 | 0 | 49 | 7.55, 17 | 114 | 308 (42) | 844 (84) | 1 (1, 267) | none |
| non_seq_setup | 1 | 0 | 30 | 8.6, 16 | 62 | 158 (20) | 440 (40) | 0 (0, 0) | none |
| pulse width | 15 | 0 | 83 | 9.72, 13 | 91 | 150 (0) | 482 (0) | 7 (7, 255) | none |
| recovery | 5 | 0 | 403 | 6.6, 20 | 984 | 2629 (371) | 7318 (742) | 3 (3, 2252) | none |
| removal | 5 | 0 | 370 | 7.17, 20 | 810 | 2185 (291) | 5990 (582) | 0 (0, 0) | none |
| setup | 26 | 0 | 1426 | 7.12, 19 | 3193 | 8642 (1167) | 23792 (2334) | 5 (5, 7084) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 40.69 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 101.6 ps)
- non_seq_hold: 25.45 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- non_seq_setup: 39.04 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 101.6 ps, related slew 2507 ps)
- pulse width: 49.95 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- recovery: 63.46 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- removal: 37.76 ps (sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 46.41 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Result |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 setup_rising D to CLK, rise_constraint | 5x7 | 283 | 526 | 39 | 0 | written |
| sg13g2_dfrbp_2 setup_rising D to CLK, fall_constraint | 7x11 | 461 | 1344 | 64 | 1 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, rise_constraint | 8x6 | 400 | 758 | 33 | 0 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, fall_constraint | 10x8 | 605 | 1334 | 45 | 0 | written |
| sg13g2_dfrbp_2 recovery_rising RESET_B to CLK, rise_constraint | 5x7 | 270 | 526 | 39 | 0 | written |
| sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint | 5x7 | 274 | 526 | 0 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK high | 6x1 | 59 | 34 | 22 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK low | 6x1 | 57 | 38 | 22 | 1 | written |
| sg13g2_dfrbp_2 min_pulse_width of RESET_B low | 4x1 | 39 | 18 | 13 | 0 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, rise_constraint | 5x6 | 256 | 440 | 27 | 0 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, fall_constraint | 10x11 | 779 | 1880 | 58 | 0 | written |
| sg13g2_dlhq_1 hold_falling D to GATE, rise_constraint | 6x6 | 315 | 546 | 0 | 0 | written |
| sg13g2_dlhq_1 hold_falling D to GATE, fall_constraint | 10x10 | 738 | 1698 | 0 | 0 | written |
| sg13g2_dlhq_1 min_pulse_width of GATE high | 7x1 | 66 | 46 | 29 | 1 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, rise_constraint | 9x11 | 744 | 1678 | 52 | 0 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, fall_constraint | 5x7 | 267 | 500 | 27 | 0 | written |
| sg13g2_dllrq_1 hold_rising D to GATE_N, rise_constraint | 10x10 | 704 | 1798 | 0 | 1 | written |
| sg13g2_dllrq_1 hold_rising D to GATE_N, fall_constraint | 6x6 | 291 | 546 | 0 | 0 | written |
| sg13g2_dllrq_1 recovery_rising RESET_B to GATE_N, rise_constraint | 7x10 | 558 | 1152 | 39 | 0 | written |
| sg13g2_dllrq_1 removal_rising RESET_B to GATE_N, rise_constraint | 10x10 | 735 | 1594 | 0 | 0 | written |
| sg13g2_dllrq_1 min_pulse_width of GATE_N low | 6x1 | 59 | 38 | 22 | 1 | written |
| sg13g2_dllrq_1 min_pulse_width of RESET_B low | 5x1 | 57 | 26 | 18 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 5x5 | 215 | 352 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 9x12 | 631 | 2042 | 74 | 1 | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 5x5 | 217 | 398 | 28 | 1 | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 11x12 | 842 | 2514 | 74 | 1 | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x5 | 215 | 352 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 9x12 | 683 | 2046 | 81 | 1 | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x5 | 217 | 398 | 28 | 1 | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 11x12 | 843 | 2514 | 74 | 1 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 6x6 | 269 | 546 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 5x5 | 219 | 352 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x7 | 426 | 902 | 39 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 5x4 | 191 | 266 | 19 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 4x5 | 191 | 266 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 6x8 | 319 | 758 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 5x4 | 190 | 266 | 19 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 8x7 | 407 | 902 | 39 | 0 | written |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 7x8 | 347 | 994 | 48 | 1 | written |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 5x7 | 259 | 526 | 0 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 5x1 | 52 | 26 | 18 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 6x1 | 63 | 38 | 22 | 1 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 46 | 26 | 18 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 4x7 | 232 | 402 | 39 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 9x14 | 771 | 2344 | 90 | 1 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 5x6 | 253 | 438 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 11x16 | 979 | 3492 | 102 | 1 | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 4x6 | 212 | 334 | 33 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x8 | 334 | 758 | 45 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x5 | 200 | 398 | 27 | 1 | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 8x8 | 441 | 1046 | 45 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 6x8 | 373 | 758 | 45 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 6x6 | 298 | 546 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 9x8 | 524 | 1192 | 45 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 6x5 | 266 | 440 | 27 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 4x7 | 235 | 402 | 39 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 397 | 900 | 45 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 5x6 | 243 | 440 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 9x10 | 560 | 1604 | 63 | 1 | written |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x11 | 668 | 1790 | 64 | 1 | written |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x10 | 668 | 1646 | 0 | 0 | written |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 11x13 | 817 | 2856 | 78 | 1 | written |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 10x10 | 717 | 1698 | 0 | 0 | written |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 5x6 | 258 | 440 | 27 | 0 | written |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x7 | 370 | 844 | 0 | 1 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 6x1 | 58 | 38 | 22 | 1 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 6x1 | 51 | 38 | 22 | 1 | written |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 6x1 | 56 | 34 | 22 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 6x1 | 60 | 38 | 25 | 1 | written |
| sg13g2_slgcp_1 setup_rising GATE to CLK, rise_constraint | 5x7 | 291 | 500 | 38 | 0 | written |
| sg13g2_slgcp_1 setup_rising GATE to CLK, fall_constraint | 9x13 | 737 | 2220 | 0 | 1 | written |
| sg13g2_slgcp_1 hold_rising GATE to CLK, rise_constraint | 6x8 | 358 | 758 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising GATE to CLK, fall_constraint | 10x12 | 690 | 2324 | 76 | 1 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, rise_constraint | 5x7 | 283 | 500 | 38 | 0 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, fall_constraint | 8x8 | 455 | 1046 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, rise_constraint | 5x8 | 327 | 612 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, fall_constraint | 9x8 | 472 | 1192 | 45 | 0 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK high | 5x1 | 49 | 26 | 18 | 0 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK low | 4x1 | 35 | 18 | 13 | 0 | written |

98787 constraint runs in all.

Generated by `overdrive-audit audit --corner ss_1p08V_125C --cells sg13g2_dfrbp_2,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_sdfrbpq_1,sg13g2_sdfbbp_1,sg13g2_slgcp_1 --out lib` with ngspice-45; each library's header gives its run.
