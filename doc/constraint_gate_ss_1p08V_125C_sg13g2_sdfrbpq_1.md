# Constraint gates of sg13g2_sdfrbpq_1 at ss_1p08V_125C

The gate reports of the runs that made this library, in the order they ran, each as the run wrote it.

## The audit of the tables that moved under the state histories (the rest kept after their verdict pairs)


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 471 | 7.04, 18 | 1054 | 2988 (416) | 8180 (832) | 3 (3, 4159) | none |
| pulse width | 3 | 0 | 11 | 9.73, 13 | 12 | 20 (0) | 74 (0) | 1 (1, 42) | none |
| recovery | 1 | 0 | 56 | 6.05, 17 | 126 | 371 (51) | 994 (102) | 1 (1, 535) | none |
| removal | 1 | 0 | 35 | 7.34, 17 | 75 | 188 (24) | 526 (48) | 0 (0, 0) | none |
| setup | 8 | 0 | 383 | 7.06, 18 | 832 | 2408 (326) | 6500 (652) | 3 (3, 3483) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 35.24 ps (sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint at constrained slew 2507 ps, related slew 73.91 ps)
- pulse width: 53.09 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- recovery: 67 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- removal: 38.4 ps (sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 41.08 ps (sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint at constrained slew 2507 ps, related slew 101.6 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 5x6 | 244 | 440 | 330 | 0 | 4497 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 8x12 | 615 | 1770 | 729 | 1 | 10945 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 5x5 | 218 | 352 | 189 | 0 | 2626 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 11x12 | 822 | 2504 | 518 | 1 | 13278 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 4x5 | 187 | 266 | 270 | 0 | 3033 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 9x12 | 675 | 2046 | 729 | 1 | 12596 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x5 | 218 | 352 | 189 | 0 | 2632 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 11x12 | 822 | 2504 | 518 | 1 | 13331 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 6x6 | 263 | 546 | 297 | 0 | 4465 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 5x5 | 221 | 352 | 270 | 0 | 3678 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x7 | 420 | 902 | 273 | 0 | 5948 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 5x4 | 191 | 266 | 133 | 0 | 2146 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 4x5 | 188 | 266 | 270 | 0 | 3005 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 6x8 | 310 | 814 | 432 | 1 | 5811 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 5x5 | 222 | 398 | 196 | 1 | 2815 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 8x7 | 404 | 902 | 273 | 0 | 5718 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 7x8 | 339 | 994 | 480 | 1 | 8444 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 5x7 | 257 | 526 | 0 | 0 | 4601 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 5x1 | 0 | 10 | 35 | 0 | 75 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 6x1 | 63 | 38 | 198 | 1 | 761 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 44 | 26 | 155 | 0 | 556 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |

110961 constraint runs in all.

Generated by `overdrive-audit audit --corner ss_1p08V_125C --cells sg13g2_sdfrbpq_1 --constraints hold_rising/fall,hold_rising/rise,min_pulse_width/fall,recovery_rising/rise,removal_rising/rise,setup_rising/fall,setup_rising/rise --keep-from lib --out lib --build build/runs/ss_1p08V_125C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.

## The re-proof of every table of that library: a search at each index point and verdict pairs at each gate point


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 471 | 2, 3 | 0 | 2746 (364) | 5492 (728) | 0 (0, 0) | none |
| pulse width | 3 | 0 | 16 | 2.25, 4 | 0 | 26 (0) | 52 (0) | 0 (0, 0) | none |
| recovery | 1 | 0 | 56 | 2.02, 3 | 0 | 320 (42) | 640 (84) | 0 (0, 0) | none |
| removal | 1 | 0 | 35 | 2.03, 3 | 0 | 188 (24) | 376 (48) | 0 (0, 0) | none |
| setup | 8 | 0 | 383 | 2.01, 3 | 0 | 2175 (285) | 4350 (570) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 35.24 ps (sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint at constrained slew 2507 ps, related slew 73.91 ps)
- pulse width: 53.09 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- recovery: 67 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- removal: 38.4 ps (sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 41.08 ps (sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint at constrained slew 2507 ps, related slew 101.6 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 5x6 | 61 | 316 | 310 | 0 | 2702 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 8x12 | 192 | 1150 | 603 | 0 | 6537 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 5x5 | 50 | 256 | 175 | 0 | 1574 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 11x12 | 265 | 1624 | 469 | 0 | 8198 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 4x5 | 40 | 196 | 250 | 0 | 1765 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 9x12 | 217 | 1308 | 603 | 0 | 7440 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x5 | 50 | 256 | 175 | 0 | 1574 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 11x12 | 265 | 1624 | 469 | 0 | 8481 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 6x6 | 73 | 390 | 279 | 0 | 2786 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 5x5 | 51 | 256 | 250 | 0 | 2206 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x7 | 112 | 640 | 259 | 0 | 3667 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 5x4 | 40 | 196 | 133 | 0 | 1217 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 4x5 | 40 | 196 | 250 | 0 | 1750 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 6x8 | 96 | 538 | 387 | 0 | 3646 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 5x5 | 50 | 256 | 175 | 0 | 1570 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 8x7 | 112 | 640 | 259 | 0 | 3676 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 7x8 | 113 | 640 | 430 | 0 | 5144 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 5x7 | 71 | 376 | 0 | 0 | 2896 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 5x1 | 14 | 16 | 91 | 0 | 243 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 6x1 | 12 | 20 | 144 | 0 | 358 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 10 | 16 | 117 | 0 | 297 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |

67727 constraint runs in all.

Generated by `overdrive-audit audit --corner ss_1p08V_125C --cells sg13g2_sdfrbpq_1 --reprove --keep-from lib --out build/runs/reprove_ss_1p08V_125C_sg13g2_sdfrbpq_1/lib --build build/runs/reprove_ss_1p08V_125C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.
