# Constraint gate at tt_1p20V_25C

Every gate point must pass at the interpolated value plus the band of 5 percent or 2 ps, taken at the interpolated value, and fail at it less the band. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 24 | 0 | 1473 | 8.57, 18 | 3401 | 8960 (1229) | 24984 (2458) | 7 (7, 5655) | none |
| non_seq_hold | 1 | 0 | 42 | 8.83, 17 | 78 | 232 (30) | 620 (60) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 49 | 8.47, 14 | 94 | 276 (36) | 740 (72) | 0 (0, 0) | none |
| pulse width | 15 | 0 | 75 | 9.07, 13 | 75 | 124 (0) | 398 (0) | 2 (2, 53) | none |
| recovery | 5 | 0 | 537 | 7.96, 18 | 1189 | 3500 (494) | 9514 (988) | 1 (1, 4448) | none |
| removal | 5 | 0 | 333 | 8.49, 19 | 674 | 1946 (258) | 5240 (516) | 0 (0, 0) | none |
| setup | 24 | 0 | 1419 | 8.22, 18 | 3108 | 8397 (1125) | 23102 (2250) | 3 (3, 3197) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 28.09 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 17.09 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 34.86 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 60.08 ps, related slew 2507 ps)
- pulse width: 36.26 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- recovery: 63.3 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 26.41 ps (sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 31.76 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Result |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 setup_rising D to CLK, rise_constraint | 6x9 | 457 | 832 | 50 | 0 | written |
| sg13g2_dfrbp_2 setup_rising D to CLK, fall_constraint | 9x10 | 723 | 1516 | 58 | 0 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, rise_constraint | 9x8 | 606 | 1330 | 46 | 1 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, fall_constraint | 10x9 | 755 | 1464 | 50 | 0 | written |
| sg13g2_dfrbp_2 recovery_rising RESET_B to CLK, rise_constraint | 6x9 | 452 | 832 | 50 | 0 | written |
| sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 335 | 546 | 0 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK high | 4x1 | 40 | 18 | 13 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK low | 4x1 | 34 | 18 | 13 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of RESET_B low | 5x1 | 48 | 26 | 18 | 0 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, rise_constraint | 6x7 | 335 | 620 | 33 | 0 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, fall_constraint | 9x10 | 741 | 1464 | 50 | 0 | written |
| sg13g2_dlhq_1 hold_falling D to GATE, rise_constraint | 7x6 | 361 | 620 | 0 | 0 | written |
| sg13g2_dlhq_1 hold_falling D to GATE, fall_constraint | 10x9 | 753 | 1678 | 0 | 1 | written |
| sg13g2_dlhq_1 min_pulse_width of GATE high | 5x1 | 46 | 26 | 18 | 0 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, rise_constraint | 8x11 | 734 | 1384 | 44 | 0 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, fall_constraint | 6x7 | 335 | 620 | 33 | 0 | written |
| sg13g2_dllrq_1 hold_rising D to GATE_N, rise_constraint | 10x10 | 842 | 1804 | 0 | 1 | written |
| sg13g2_dllrq_1 hold_rising D to GATE_N, fall_constraint | 6x6 | 315 | 546 | 0 | 0 | written |
| sg13g2_dllrq_1 recovery_rising RESET_B to GATE_N, rise_constraint | 7x11 | 640 | 1188 | 38 | 0 | written |
| sg13g2_dllrq_1 removal_rising RESET_B to GATE_N, rise_constraint | 9x9 | 675 | 1264 | 0 | 0 | written |
| sg13g2_dllrq_1 min_pulse_width of GATE_N low | 4x1 | 34 | 18 | 13 | 0 | written |
| sg13g2_dllrq_1 min_pulse_width of RESET_B low | 6x1 | 53 | 34 | 22 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK, rise_constraint | 6x6 | 298 | 546 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK, fall_constraint | 10x11 | 867 | 2116 | 66 | 1 | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK, rise_constraint | 6x5 | 282 | 440 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK, fall_constraint | 11x11 | 964 | 2296 | 64 | 1 | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK, rise_constraint | 6x6 | 298 | 546 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK, fall_constraint | 10x10 | 797 | 1882 | 58 | 1 | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK, rise_constraint | 6x5 | 282 | 440 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK, fall_constraint | 11x10 | 885 | 2014 | 58 | 1 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK, rise_constraint | 7x8 | 456 | 860 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK, fall_constraint | 6x6 | 291 | 546 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK, rise_constraint | 6x5 | 282 | 440 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK, fall_constraint | 9x8 | 608 | 1192 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 7x8 | 480 | 862 | 44 | 0 | written |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 337 | 546 | 0 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 6x1 | 59 | 34 | 22 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 4x1 | 36 | 18 | 13 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 45 | 26 | 18 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK, rise_constraint | 6x8 | 410 | 758 | 45 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK, fall_constraint | 7x10 | 567 | 1152 | 57 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK, rise_constraint | 6x6 | 339 | 546 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK, fall_constraint | 9x8 | 608 | 1268 | 45 | 1 | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK, rise_constraint | 5x6 | 275 | 440 | 33 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK, fall_constraint | 6x9 | 453 | 864 | 51 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK, rise_constraint | 5x6 | 289 | 440 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK, fall_constraint | 9x8 | 605 | 1192 | 45 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, rise_constraint | 7x9 | 517 | 980 | 51 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, fall_constraint | 7x7 | 400 | 740 | 39 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, rise_constraint | 8x8 | 570 | 1002 | 45 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, fall_constraint | 7x6 | 367 | 620 | 33 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, rise_constraint | 5x8 | 342 | 612 | 45 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, fall_constraint | 8x10 | 638 | 1334 | 57 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, rise_constraint | 6x6 | 336 | 546 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, fall_constraint | 10x8 | 682 | 1334 | 45 | 0 | written |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x10 | 750 | 1470 | 57 | 0 | written |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x9 | 760 | 1464 | 0 | 0 | written |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 13x20 | 1952 | 5162 | 130 | 1 | written |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x10 | 719 | 1420 | 0 | 0 | written |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 7x7 | 415 | 740 | 39 | 0 | written |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 371 | 620 | 0 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 4x1 | 38 | 18 | 13 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 4x1 | 36 | 18 | 13 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 4x1 | 39 | 18 | 13 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 63 | 46 | 27 | 1 | written |
| sg13g2_slgcp_1 setup_rising GATE to CLK, rise_constraint | 6x7 | 359 | 620 | 38 | 0 | written |
| sg13g2_slgcp_1 setup_rising GATE to CLK, fall_constraint | 8x8 | 528 | 1124 | 0 | 1 | written |
| sg13g2_slgcp_1 hold_rising GATE to CLK, rise_constraint | 6x6 | 336 | 546 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising GATE to CLK, fall_constraint | 10x9 | 728 | 1778 | 53 | 1 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, rise_constraint | 5x7 | 300 | 500 | 38 | 0 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, fall_constraint | 8x8 | 540 | 1046 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, rise_constraint | 6x6 | 336 | 546 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, fall_constraint | 8x7 | 497 | 902 | 39 | 0 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK high | 6x1 | 52 | 34 | 22 | 0 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK low | 7x1 | 57 | 46 | 29 | 1 | written |

99816 constraint runs in all.

Generated by `overdrive-audit audit --sample ci/committed.toml --out lib` with ngspice-45; each library's header gives its run.
