# Constraint gate at tt_1p20V_25C

Every gate point must pass at the interpolated value plus the band of 5 percent or 2 ps and fail at it less the band.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points | Verdict runs | Worst miss |
|---|---|---|---|---|---|---|---|---|
| hold | 24 | 3 | 1342 | 8.08, 17 | 3148 | 6670 | 19636 | 7.111 ps (sg13g2_sdfbbp_1 hold_rising D to CLK, fall_constraint, at constrained slew 1678 ps, related slew 2507 ps the table gives -142.2 ps and a direct search -149.3 ps, 7.111 ps apart against a band of 7.467 ps) |
| non_seq_hold | 1 | 0 | 42 | 8.31, 17 | 95 | 202 | 594 | none |
| non_seq_setup | 1 | 0 | 49 | 7.84, 14 | 114 | 240 | 708 | none |
| pulse width | 15 | 1 | 72 | 8.83, 13 | 67 | 112 | 358 | 6.381 ps (sg13g2_sdfbbp_1 min_pulse_width of SET_B low, at slew 60.08 ps the table gives 127.6 ps and a direct search 121.2 ps, 6.381 ps apart against a band of 6.061 ps) |
| recovery | 5 | 2 | 407 | 7.68, 17 | 986 | 2062 | 6096 | 5.672 ps (sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint, at constrained slew 1678 ps, related slew 2507 ps the table gives 90.76 ps and a direct search 96.43 ps, 5.672 ps apart against a band of 4.821 ps) |
| removal | 5 | 0 | 333 | 7.93, 17 | 802 | 1688 | 4980 | none |
| setup | 24 | 5 | 1322 | 7.71, 17 | 3076 | 6514 | 19180 | 7.686 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK, fall_constraint, at constrained slew 765.2 ps, related slew 2507 ps the table gives 123 ps and a direct search 130.7 ps, 7.686 ps apart against a band of 6.533 ps) |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 27.99 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 17.08 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 34.89 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 60.08 ps, related slew 2507 ps)
- pulse width: 36.34 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- recovery: 63.25 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 26.51 ps (sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 31.79 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

| Table | Index | Search runs | Verdict runs | Reference runs | Result |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 setup_rising D to CLK, rise_constraint | 6x9 | 431 | 786 | 49 | written |
| sg13g2_dfrbp_2 setup_rising D to CLK, fall_constraint | 9x10 | 665 | 1372 | 55 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, rise_constraint | 8x7 | 460 | 822 | 37 | written |
| sg13g2_dfrbp_2 hold_rising D to CLK, fall_constraint | 10x9 | 689 | 1378 | 49 | written |
| sg13g2_dfrbp_2 recovery_rising RESET_B to CLK, rise_constraint | 6x9 | 427 | 786 | 49 | written |
| sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 322 | 496 | 0 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK high | 4x1 | 37 | 18 | 13 | written |
| sg13g2_dfrbp_2 min_pulse_width of CLK low | 4x1 | 36 | 18 | 13 | written |
| sg13g2_dfrbp_2 min_pulse_width of RESET_B low | 5x1 | 45 | 26 | 17 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, rise_constraint | 6x7 | 314 | 594 | 31 | written |
| sg13g2_dlhq_1 setup_falling D to GATE, fall_constraint | 9x10 | 677 | 1378 | 49 | 1 gate points missed |
| sg13g2_dlhq_1 hold_falling D to GATE, rise_constraint | 7x6 | 351 | 594 | 0 | written |
| sg13g2_dlhq_1 hold_falling D to GATE, fall_constraint | 10x9 | 685 | 1378 | 0 | written |
| sg13g2_dlhq_1 min_pulse_width of GATE high | 5x1 | 44 | 26 | 17 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, rise_constraint | 8x11 | 669 | 1346 | 43 | written |
| sg13g2_dllrq_1 setup_rising D to GATE_N, fall_constraint | 6x7 | 312 | 594 | 31 | written |
| sg13g2_dllrq_1 hold_rising D to GATE_N, rise_constraint | 9x10 | 715 | 1382 | 0 | 1 gate points missed |
| sg13g2_dllrq_1 hold_rising D to GATE_N, fall_constraint | 6x6 | 301 | 496 | 0 | written |
| sg13g2_dllrq_1 recovery_rising RESET_B to GATE_N, rise_constraint | 7x11 | 586 | 1164 | 37 | written |
| sg13g2_dllrq_1 removal_rising RESET_B to GATE_N, rise_constraint | 9x9 | 617 | 1232 | 0 | written |
| sg13g2_dllrq_1 min_pulse_width of GATE_N low | 4x1 | 37 | 18 | 13 | written |
| sg13g2_dllrq_1 min_pulse_width of RESET_B low | 6x1 | 50 | 34 | 21 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK, rise_constraint | 6x6 | 282 | 496 | 31 | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK, fall_constraint | 7x8 | 448 | 820 | 43 | 3 gate points missed |
| sg13g2_sdfrbpq_1 hold_rising D to CLK, rise_constraint | 6x5 | 267 | 400 | 25 | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK, fall_constraint | 10x8 | 610 | 1214 | 43 | 1 gate points missed |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK, rise_constraint | 6x6 | 282 | 496 | 31 | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK, fall_constraint | 8x8 | 485 | 948 | 43 | 1 gate points missed |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK, rise_constraint | 6x5 | 267 | 400 | 25 | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK, fall_constraint | 9x8 | 554 | 1080 | 43 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK, rise_constraint | 7x8 | 421 | 822 | 43 | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK, fall_constraint | 6x6 | 270 | 496 | 31 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK, rise_constraint | 6x5 | 267 | 400 | 25 | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK, fall_constraint | 9x8 | 553 | 1080 | 43 | written |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 8x8 | 506 | 950 | 43 | written |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 322 | 496 | 0 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 6x1 | 52 | 34 | 21 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 4x1 | 36 | 18 | 13 | written |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 45 | 26 | 17 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK, rise_constraint | 6x8 | 385 | 688 | 43 | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK, fall_constraint | 7x10 | 532 | 1044 | 55 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK, rise_constraint | 6x6 | 326 | 496 | 31 | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK, fall_constraint | 8x8 | 522 | 948 | 43 | 1 gate points missed |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK, rise_constraint | 5x6 | 268 | 400 | 31 | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK, fall_constraint | 6x9 | 435 | 784 | 49 | 1 gate points missed |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK, rise_constraint | 6x6 | 319 | 496 | 31 | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK, fall_constraint | 9x8 | 561 | 1080 | 43 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, rise_constraint | 7x9 | 474 | 936 | 49 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, fall_constraint | 7x7 | 369 | 708 | 37 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, rise_constraint | 8x8 | 516 | 950 | 43 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, fall_constraint | 7x6 | 349 | 594 | 31 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, rise_constraint | 5x8 | 335 | 556 | 43 | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK, fall_constraint | 8x10 | 590 | 1208 | 55 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, rise_constraint | 6x6 | 324 | 496 | 31 | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK, fall_constraint | 10x8 | 621 | 1208 | 43 | written |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x11 | 749 | 1524 | 61 | 1 gate points missed |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x9 | 699 | 1378 | 0 | written |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 9x12 | 858 | 1672 | 67 | 4 gate points missed |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x10 | 681 | 1378 | 0 | written |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 7x7 | 384 | 708 | 37 | written |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 349 | 594 | 0 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 4x1 | 38 | 18 | 13 | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 4x1 | 37 | 18 | 13 | written |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 4x1 | 35 | 18 | 13 | written |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 6x1 | 57 | 34 | 21 | 1 gate points missed |
| sg13g2_slgcp_1 setup_rising GATE to CLK, rise_constraint | 6x7 | 341 | 594 | 37 | written |
| sg13g2_slgcp_1 setup_rising GATE to CLK, fall_constraint | 7x8 | 466 | 818 | 0 | 3 gate points missed |
| sg13g2_slgcp_1 hold_rising GATE to CLK, rise_constraint | 6x6 | 325 | 496 | 0 | written |
| sg13g2_slgcp_1 hold_rising GATE to CLK, fall_constraint | 9x7 | 493 | 934 | 37 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, rise_constraint | 5x7 | 296 | 480 | 37 | written |
| sg13g2_slgcp_1 setup_rising SCE to CLK, fall_constraint | 7x8 | 443 | 816 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, rise_constraint | 6x6 | 324 | 496 | 0 | written |
| sg13g2_slgcp_1 hold_rising SCE to CLK, fall_constraint | 8x7 | 445 | 818 | 37 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK high | 6x1 | 51 | 34 | 21 | written |
| sg13g2_slgcp_1 min_pulse_width of CLK low | 4x1 | 36 | 18 | 13 | written |

81831 constraint runs in all.

Generated by `overdrive-audit audit --sample ci/committed.toml --out lib` with ngspice-45; each library's header gives its run.
