# Constraint gate at tt_1p20V_25C

Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 432 | 7.61, 18 | 969 | 2505 (331) | 6948 (662) | 1 (1, 242) | none |
| non_seq_hold | 1 | 0 | 42 | 7.81, 17 | 78 | 232 (30) | 620 (60) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 49 | 8.55, 18 | 94 | 276 (36) | 740 (72) | 0 (0, 0) | none |
| pulse width | 4 | 0 | 0 | 0, 0 | 0 | 0 (0) | 38 (0) | 0 (0, 0) | none |
| recovery | 2 | 0 | 210 | 7.09, 19 | 469 | 1271 (171) | 3480 (342) | 0 (0, 0) | none |
| removal | 2 | 0 | 171 | 7.64, 19 | 344 | 1018 (136) | 2724 (272) | 0 (0, 0) | none |
| setup | 8 | 0 | 436 | 7.42, 19 | 959 | 2481 (325) | 6880 (650) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 29.57 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 17.99 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 38.02 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 60.08 ps, related slew 2507 ps)
- recovery: 56.77 ps (sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 19.52 ps (sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- setup: 33.74 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 5x9 | 364 | 672 | 400 | 0 | 5409 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x10 | 484 | 1152 | 393 | 0 | 6443 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x6 | 299 | 546 | 264 | 0 | 4346 | 8 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 9x8 | 483 | 1268 | 270 | 1 | 6825 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x7 | 273 | 526 | 351 | 0 | 4708 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x9 | 382 | 864 | 354 | 0 | 4895 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x6 | 265 | 440 | 297 | 0 | 4058 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 9x8 | 490 | 1192 | 315 | 0 | 6564 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x9 | 478 | 980 | 319 | 0 | 5589 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x7 | 384 | 740 | 312 | 0 | 5432 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 538 | 1002 | 270 | 0 | 5520 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 353 | 620 | 330 | 0 | 6117 | 10 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 5x8 | 320 | 612 | 286 | 0 | 4228 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 8x10 | 551 | 1334 | 398 | 0 | 7035 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 303 | 546 | 129 | 0 | 2850 | 8 of 10 | as written; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 10x8 | 555 | 1334 | 315 | 0 | 7984 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x10 | 691 | 1470 | 529 | 0 | 10198 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x9 | 684 | 1464 | 0 | 0 | 8405 | 10 of 13 | as written; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 10x12 | 798 | 2010 | 685 | 0 | 12286 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x9 | 622 | 1260 | 0 | 0 | 7656 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 7x7 | 419 | 740 | 468 | 0 | 8789 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 328 | 620 | 0 | 0 | 5496 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 4x1 | 0 | 8 | 24 | 0 | 52 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 4x1 | 0 | 8 | 24 | 0 | 52 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 4x1 | 0 | 8 | 36 | 0 | 76 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 0 | 14 | 56 | 0 | 119 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |

141132 constraint runs in all.

Generated by `overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_sdfbbp_1 --constraints hold_rising/fall,hold_rising/rise,non_seq_hold_rising/rise,non_seq_setup_rising/rise,recovery_rising/rise,removal_rising/rise,setup_rising/fall,setup_rising/rise --keep-from lib --out lib --build build/runs/tt_1p20V_25C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.
