# Constraint gate at ff_1p32V_m40C

Every gate point must pass at the interpolated value plus the band of 5 percent or 2 ps, taken at the interpolated value, and fail at it less the band. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 26 | 0 | 1376 | 8.33, 19 | 2836 | 7867 (1033) | 21406 (2066) | 1 (1, 255) | none |
| non_seq_hold | 1 | 0 | 42 | 7.71, 16 | 78 | 232 (30) | 620 (60) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 81 | 7.25, 18 | 195 | 547 (80) | 1528 (160) | 1 (1, 980) | none |
| pulse width | 15 | 0 | 85 | 9.29, 13 | 87 | 140 (0) | 454 (0) | 0 (0, 0) | none |
| recovery | 5 | 0 | 644 | 6.47, 18 | 1488 | 4387 (646) | 12248 (1292) | 3 (3, 8304) | none |
| removal | 5 | 0 | 321 | 8.21, 18 | 625 | 1894 (252) | 5038 (504) | 1 (1, 185) | none |
| setup | 26 | 0 | 1389 | 8.22, 19 | 2881 | 8076 (1068) | 21914 (2136) | 5 (5, 1368) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 19.25 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 11.66 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 29.88 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 18.6 ps, related slew 2300 ps)
- pulse width: 26.35 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- recovery: 60.43 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 28.97 ps)
- removal: 19.78 ps (sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 22.05 ps (sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Result |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 setup_rising D to CLK, rise_constraint | 6x9 | 432 | 800 | 50 | 0 | written |
| sg13g2_dfrbp_2 setup_rising D to CLK, fall_constraint | 8x9 | 567 | 1148 | 50 | 0 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, rise_constraint | 8x6 | 408 | 726 | 33 | 0 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, fall_constraint | 10x8 | 590 | 1246 | 44 | 0 | written |
| sg13g2_dfrbp_2 recovery_rising RESET_B to CLK, rise_constraint | 6x8 | 387 | 726 | 44 | 0 | written |
| sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 316 | 546 | 0 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK high | 4x1 | 42 | 18 | 13 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK low | 5x1 | 46 | 26 | 18 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of RESET_B low | 6x1 | 57 | 34 | 22 | 0 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, rise_constraint | 6x7 | 306 | 620 | 33 | 0 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, fall_constraint | 9x9 | 695 | 1260 | 50 | 0 | written |
| sg13g2_dlhq_1 hold_falling D to GATE, rise_constraint | 7x6 | 367 | 620 | 0 | 0 | written |
| sg13g2_dlhq_1 hold_falling D to GATE, fall_constraint | 9x9 | 679 | 1260 | 0 | 0 | written |
| sg13g2_dlhq_1 min_pulse_width of GATE high | 6x1 | 62 | 34 | 22 | 0 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, rise_constraint | 8x9 | 625 | 1104 | 44 | 0 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, fall_constraint | 7x7 | 353 | 844 | 40 | 1 | written |
| sg13g2_dllrq_1 hold_rising D to GATE_N, rise_constraint | 8x9 | 635 | 1104 | 0 | 0 | written |
| sg13g2_dllrq_1 hold_rising D to GATE_N, fall_constraint | 7x6 | 362 | 620 | 0 | 0 | written |
| sg13g2_dllrq_1 recovery_rising RESET_B to GATE_N, rise_constraint | 7x9 | 532 | 948 | 38 | 0 | written |
| sg13g2_dllrq_1 removal_rising RESET_B to GATE_N, rise_constraint | 9x9 | 706 | 1260 | 0 | 0 | written |
| sg13g2_dllrq_1 min_pulse_width of GATE_N low | 5x1 | 45 | 26 | 18 | 0 | written |
| sg13g2_dllrq_1 min_pulse_width of RESET_B low | 7x1 | 62 | 38 | 24 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 6x6 | 309 | 546 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 7x8 | 474 | 900 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 7x5 | 306 | 500 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 7x8 | 490 | 900 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x6 | 310 | 546 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 7x8 | 474 | 900 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 7x5 | 305 | 500 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 7x8 | 491 | 900 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 510 | 1128 | 45 | 1 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 340 | 620 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 550 | 1002 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x5 | 314 | 592 | 28 | 1 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 311 | 546 | 33 | 0 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 478 | 900 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x5 | 273 | 440 | 27 | 0 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 469 | 900 | 45 | 0 | written |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 10x11 | 699 | 2170 | 67 | 1 | written |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x7 | 334 | 708 | 0 | 1 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 7x1 | 65 | 38 | 24 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 5x1 | 52 | 26 | 18 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 6x1 | 54 | 34 | 22 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 6x7 | 368 | 620 | 38 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x9 | 474 | 988 | 50 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x6 | 329 | 546 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 10x9 | 624 | 1464 | 50 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x7 | 330 | 620 | 38 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 7x8 | 425 | 980 | 45 | 1 | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 6x6 | 293 | 546 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 8x8 | 482 | 1046 | 45 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 547 | 1128 | 45 | 1 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x7 | 408 | 708 | 38 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 9x8 | 592 | 1144 | 45 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 385 | 620 | 33 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x7 | 347 | 620 | 38 | 0 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x9 | 538 | 988 | 50 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 317 | 546 | 33 | 0 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 8x9 | 553 | 1144 | 50 | 0 | written |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x9 | 648 | 1444 | 51 | 1 | written |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x9 | 696 | 1420 | 0 | 0 | written |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 18x19 | 1899 | 6960 | 119 | 1 | written |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 8x9 | 585 | 1104 | 0 | 0 | written |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 9x9 | 587 | 1528 | 53 | 1 | written |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 324 | 620 | 0 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 5x1 | 43 | 26 | 18 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 5x1 | 45 | 26 | 18 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 5x1 | 43 | 26 | 18 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 61 | 38 | 24 | 0 | written |
| sg13g2_slgcp_1 setup_rising GATE to CLK, rise_constraint | 6x8 | 391 | 804 | 49 | 1 | written |
| sg13g2_slgcp_1 setup_rising GATE to CLK, fall_constraint | 7x9 | 528 | 988 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising GATE to CLK, rise_constraint | 7x6 | 364 | 620 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising GATE to CLK, fall_constraint | 7x8 | 463 | 900 | 45 | 0 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, rise_constraint | 6x7 | 356 | 620 | 38 | 0 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, fall_constraint | 7x9 | 515 | 988 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, rise_constraint | 7x6 | 343 | 620 | 0 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, fall_constraint | 7x8 | 476 | 900 | 45 | 0 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK high | 7x1 | 63 | 38 | 24 | 0 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK low | 5x1 | 50 | 26 | 18 | 0 | written |

97041 constraint runs in all.

Generated by `overdrive-audit audit --corner ff_1p32V_m40C --cells sg13g2_dfrbp_2,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_sdfrbpq_1,sg13g2_sdfbbp_1,sg13g2_slgcp_1 --out lib` with ngspice-45; each library's header gives its run.
