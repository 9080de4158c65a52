# Constraint gates of sg13g2_sdfbbp_1 at ss_1p08V_125C

The gate reports of the runs that made this library, in the order they ran, each as the run wrote it.

## The audit of the tables that moved under the state histories (the rest kept after their verdict pairs)


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 529 | 6.59, 18 | 1231 | 3339 (459) | 9176 (918) | 2 (2, 2417) | none |
| non_seq_hold | 1 | 0 | 49 | 7.61, 17 | 114 | 308 (42) | 844 (84) | 1 (1, 256) | none |
| non_seq_setup | 1 | 0 | 42 | 7.43, 16 | 78 | 232 (30) | 620 (60) | 0 (0, 0) | none |
| pulse width | 4 | 0 | 0 | 0, 0 | 0 | 0 (0) | 48 (0) | 0 (0, 0) | none |
| recovery | 2 | 0 | 219 | 6.47, 20 | 543 | 1478 (210) | 4078 (420) | 2 (2, 1539) | none |
| removal | 2 | 0 | 200 | 6.7, 20 | 440 | 1206 (162) | 3292 (324) | 0 (0, 0) | none |
| setup | 8 | 0 | 401 | 7.29, 19 | 895 | 2384 (318) | 6570 (636) | 1 (1, 1853) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 42.83 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 101.6 ps)
- non_seq_hold: 26.69 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 32.43 ps)
- non_seq_setup: 42.16 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 101.6 ps, related slew 2507 ps)
- recovery: 56.42 ps (sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- removal: 28.04 ps (sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 49.45 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 4x7 | 239 | 402 | 312 | 0 | 3474 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 9x14 | 775 | 2344 | 522 | 1 | 10162 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 5x7 | 273 | 526 | 312 | 0 | 4077 | 8 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 11x15 | 917 | 3280 | 582 | 1 | 15587 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 4x6 | 215 | 334 | 297 | 0 | 3339 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x8 | 333 | 758 | 310 | 0 | 4367 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 4x5 | 190 | 266 | 243 | 0 | 2667 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 8x8 | 439 | 1046 | 315 | 0 | 5912 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 6x8 | 400 | 758 | 295 | 0 | 4621 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 6x6 | 286 | 546 | 264 | 0 | 4282 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 10x8 | 535 | 1294 | 270 | 0 | 6093 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 6x5 | 266 | 440 | 216 | 0 | 3681 | 8 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 4x7 | 230 | 402 | 248 | 0 | 3046 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x9 | 445 | 1026 | 339 | 0 | 5543 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 5x7 | 271 | 526 | 152 | 0 | 2661 | 8 of 10 | as written; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 10x10 | 597 | 1798 | 406 | 1 | 10039 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x11 | 666 | 1790 | 664 | 1 | 11221 | 11 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x10 | 663 | 1646 | 0 | 0 | 9899 | 11 of 13 | as written; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 10x12 | 750 | 2288 | 595 | 1 | 11500 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 10x10 | 676 | 1646 | 0 | 0 | 8717 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 6x7 | 312 | 620 | 396 | 0 | 7110 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x7 | 373 | 844 | 0 | 1 | 7145 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 6x1 | 0 | 12 | 36 | 0 | 78 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 6x1 | 0 | 12 | 36 | 0 | 78 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 6x1 | 0 | 12 | 54 | 0 | 114 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 6x1 | 0 | 12 | 48 | 0 | 102 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |

145515 constraint runs in all.

Generated by `overdrive-audit audit --corner ss_1p08V_125C --cells sg13g2_sdfbbp_1 --constraints hold_rising/fall,hold_rising/rise,non_seq_hold_rising/rise,non_seq_setup_rising/rise,recovery_rising/rise,removal_rising/rise,setup_rising/fall,setup_rising/rise --keep-from lib --out lib --build build/runs/ss_1p08V_125C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.

## The re-proof of every table of that library: a search at each index point and verdict pairs at each gate point


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 529 | 2, 3 | 0 | 3107 (413) | 6214 (826) | 0 (0, 0) | none |
| non_seq_hold | 1 | 0 | 49 | 2.02, 3 | 0 | 276 (36) | 552 (72) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 42 | 2, 2 | 0 | 232 (30) | 464 (60) | 0 (0, 0) | none |
| pulse width | 4 | 0 | 24 | 2.42, 6 | 0 | 40 (0) | 80 (0) | 0 (0, 0) | none |
| recovery | 2 | 0 | 219 | 2, 3 | 0 | 1329 (179) | 2658 (358) | 0 (0, 0) | none |
| removal | 2 | 0 | 200 | 2.01, 3 | 0 | 1206 (162) | 2412 (324) | 0 (0, 0) | none |
| setup | 8 | 0 | 401 | 2.01, 3 | 0 | 2276 (298) | 4552 (596) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 42.83 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 101.6 ps)
- non_seq_hold: 26.69 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 32.43 ps)
- non_seq_setup: 42.16 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 101.6 ps, related slew 2507 ps)
- pulse width: 46.65 ps (sg13g2_sdfbbp_1 min_pulse_width of SET_B low at slew 2093 ps)
- recovery: 56.42 ps (sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- removal: 28.04 ps (sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 49.45 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 4x7 | 56 | 288 | 296 | 0 | 2070 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 9x14 | 253 | 1540 | 461 | 0 | 6131 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 5x7 | 70 | 376 | 296 | 0 | 2581 | 8 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 11x15 | 330 | 2056 | 510 | 0 | 9393 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 4x6 | 48 | 242 | 279 | 0 | 1961 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x8 | 96 | 538 | 292 | 0 | 2671 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 4x5 | 40 | 196 | 225 | 0 | 1577 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 8x8 | 128 | 742 | 301 | 0 | 3873 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 6x8 | 97 | 538 | 277 | 0 | 2599 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 6x6 | 73 | 390 | 248 | 0 | 2585 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 10x8 | 160 | 946 | 258 | 0 | 4035 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 6x5 | 60 | 316 | 200 | 0 | 2128 | 8 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 4x7 | 56 | 288 | 236 | 0 | 1755 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x9 | 127 | 728 | 321 | 0 | 3337 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 5x7 | 70 | 376 | 146 | 0 | 1495 | 8 of 10 | as written; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 10x10 | 201 | 1206 | 385 | 0 | 6565 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x11 | 199 | 1192 | 631 | 0 | 6755 | 11 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x10 | 200 | 1206 | 0 | 0 | 6257 | 11 of 13 | as written; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 10x12 | 240 | 1466 | 545 | 0 | 6682 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 10x10 | 202 | 1206 | 0 | 0 | 5765 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 6x7 | 84 | 464 | 372 | 0 | 4470 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x7 | 99 | 552 | 0 | 0 | 4321 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 6x1 | 12 | 20 | 96 | 0 | 244 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 6x1 | 14 | 20 | 96 | 0 | 252 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 6x1 | 20 | 20 | 144 | 0 | 406 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 6x1 | 12 | 20 | 128 | 0 | 320 | 8 of 12 | as written; settled; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |

90228 constraint runs in all.

Generated by `overdrive-audit audit --corner ss_1p08V_125C --cells sg13g2_sdfbbp_1 --reprove --keep-from lib --out build/runs/reprove_ss_1p08V_125C_sg13g2_sdfbbp_1/lib --build build/runs/reprove_ss_1p08V_125C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.
