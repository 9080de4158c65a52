# Constraint gate at tt_1p20V_25C

Every gate point must pass at the interpolated value plus the band of 5 percent or 2 ps and fail at it less the band.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points | Verdict runs | Worst miss |
|---|---|---|---|---|---|---|---|---|
| hold | 12 | 2 | 720 | 7.94, 17 | 1708 | 3604 | 10624 | 3.626 ps (sg13g2_dllrq_1 hold_rising D to GATE_N, rise_constraint, at constrained slew 1678 ps, related slew 2507 ps the table gives -72.52 ps and a direct search -76.15 ps, 3.626 ps apart against a band of 3.807 ps) |
| pulse width | 9 | 0 | 43 | 8.88, 13 | 41 | 68 | 218 | none |
| recovery | 3 | 0 | 195 | 7.79, 17 | 470 | 980 | 2900 | none |
| removal | 3 | 0 | 153 | 8.24, 17 | 356 | 756 | 2224 | none |
| setup | 12 | 3 | 695 | 7.56, 17 | 1630 | 3444 | 10148 | 6.18 ps (sg13g2_sdfrbpq_1 setup_rising D to CLK, fall_constraint, at constrained slew 49.71 ps, related slew 1170 ps the table gives 32.21 ps and a direct search 30.21 ps, 2 ps apart against a band of 2 ps) |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 22.77 ps (sg13g2_sdfrbpq_1 hold_rising SCD to CLK, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- pulse width: 36.34 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- recovery: 63.25 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 26.51 ps (sg13g2_dfrbp_2 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 30.86 ps (sg13g2_dfrbp_2 setup_rising D to CLK, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)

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

41295 constraint runs in all.

Generated by `overdrive-audit audit --sample ci/committed.toml --out lib` with ngspice-45; each library's header gives its run.
