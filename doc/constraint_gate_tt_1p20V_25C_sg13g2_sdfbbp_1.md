# Constraint gate at tt_1p20V_25C

Every gate point must pass at the interpolated value plus the band of 5 percent or 2 ps, taken at the interpolated value, and fail at it less the band. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 432 | 2.1, 7 | 0 | 2468 (324) | 4936 (648) | 0 (0, 0) | none |
| non_seq_hold | 1 | 0 | 42 | 2.05, 3 | 0 | 232 (30) | 464 (60) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 49 | 2.1, 4 | 0 | 276 (36) | 552 (72) | 0 (0, 0) | none |
| pulse width | 4 | 0 | 19 | 2, 2 | 0 | 30 (0) | 60 (0) | 0 (0, 0) | none |
| recovery | 2 | 0 | 350 | 2.11, 7 | 0 | 2196 (300) | 4392 (600) | 0 (0, 0) | none |
| removal | 2 | 0 | 180 | 2.02, 4 | 0 | 1076 (144) | 2152 (288) | 0 (0, 0) | none |
| setup | 8 | 0 | 434 | 2.15, 10 | 0 | 2472 (324) | 4944 (648) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 28.09 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 17.09 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 34.67 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 60.08 ps, related slew 2507 ps)
- pulse width: 30.27 ps (sg13g2_sdfbbp_1 min_pulse_width of SET_B low at slew 2093 ps)
- recovery: 53.55 ps (sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 19.41 ps (sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- setup: 31.76 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Result |
|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 6x8 | 106 | 538 | 43 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x10 | 146 | 816 | 55 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x6 | 77 | 390 | 31 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 9x8 | 152 | 844 | 43 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x6 | 69 | 316 | 31 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x9 | 120 | 612 | 49 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x6 | 70 | 316 | 31 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 9x8 | 145 | 844 | 43 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x9 | 131 | 728 | 49 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x7 | 98 | 552 | 37 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 136 | 742 | 43 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 87 | 464 | 31 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 5x8 | 80 | 436 | 43 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 8x10 | 183 | 946 | 55 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 74 | 390 | 31 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 10x8 | 166 | 946 | 43 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x10 | 182 | 1076 | 55 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x9 | 180 | 1076 | 0 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 13x20 | 556 | 3316 | 115 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x10 | 184 | 1076 | 0 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 7x7 | 103 | 552 | 37 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 86 | 464 | 0 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 4x1 | 8 | 12 | 10 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 4x1 | 8 | 12 | 10 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 4x1 | 8 | 12 | 10 | 0 | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 14 | 24 | 19 | 0 | re-proved at the committed index and gate points |

21583 constraint runs in all.

Generated by `overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_sdfbbp_1 --reprove --keep-from lib --out /work/runs/reprove/lib --build /work/runs/reprove/build` with ngspice-45; each library's header gives its run.
