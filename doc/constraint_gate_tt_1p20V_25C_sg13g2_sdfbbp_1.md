# Constraint gates of sg13g2_sdfbbp_1 at tt_1p20V_25C

The gate reports of the runs that made this library, in the order they ran, each as the run wrote it.

## The audit of the tables that moved under the state histories (the rest kept after their verdict pairs)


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

## The re-proof of every table of that library: a search at each index point and verdict pairs at each gate point


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 432 | 2, 2 | 0 | 2468 (324) | 4936 (648) | 0 (0, 0) | none |
| non_seq_hold | 1 | 0 | 42 | 2, 2 | 0 | 232 (30) | 464 (60) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 49 | 2, 2 | 0 | 276 (36) | 552 (72) | 0 (0, 0) | none |
| pulse width | 4 | 1 | 19 | 2.37, 4 | 0 | 24 (0) | 48 (0) | 0 (0, 0) | 1.663 ps (sg13g2_sdfbbp_1 min_pulse_width of CLK low, at grid point slew 18.6 ps the committed table gives 130.8 ps and a search now 132.5 ps, 1.663 ps apart against a resolution of 1.656 ps) |
| recovery | 2 | 0 | 210 | 2.01, 3 | 0 | 1271 (171) | 2542 (342) | 0 (0, 0) | none |
| removal | 2 | 0 | 171 | 2.01, 3 | 0 | 1018 (136) | 2036 (272) | 0 (0, 0) | none |
| setup | 8 | 0 | 436 | 2, 3 | 0 | 2481 (325) | 4962 (650) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 29.57 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 17.99 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 38.02 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 60.08 ps, related slew 2507 ps)
- pulse width: 31.87 ps (sg13g2_sdfbbp_1 min_pulse_width of SET_B low at slew 2093 ps)
- recovery: 56.77 ps (sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 19.52 ps (sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- setup: 33.74 ps (sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 5x9 | 91 | 496 | 392 | 0 | 3373 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x10 | 140 | 816 | 375 | 0 | 3967 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x6 | 72 | 390 | 248 | 0 | 2624 | 8 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 9x8 | 144 | 844 | 258 | 0 | 4117 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x7 | 70 | 376 | 333 | 0 | 2866 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x9 | 108 | 612 | 336 | 0 | 3017 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x6 | 60 | 316 | 279 | 0 | 2426 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 9x8 | 144 | 844 | 301 | 0 | 4283 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x9 | 127 | 728 | 301 | 0 | 3283 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x7 | 98 | 552 | 296 | 0 | 3272 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 128 | 742 | 258 | 0 | 3376 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 84 | 464 | 310 | 0 | 3715 | 10 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 5x8 | 80 | 436 | 274 | 0 | 2557 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 8x10 | 160 | 946 | 380 | 0 | 4294 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 72 | 390 | 123 | 0 | 1513 | 8 of 10 | as written; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 10x8 | 160 | 946 | 301 | 0 | 5141 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x10 | 182 | 1076 | 510 | 0 | 6021 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x9 | 181 | 1076 | 0 | 0 | 4961 | 10 of 13 | as written; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 10x12 | 241 | 1466 | 665 | 0 | 7673 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x9 | 162 | 960 | 0 | 0 | 4865 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 7x7 | 98 | 552 | 444 | 0 | 5300 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 84 | 464 | 0 | 0 | 3445 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 4x1 | 11 | 12 | 60 | 0 | 160 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 4x1 | 12 | 0 | 24 | 0 | 64 | 6 of 10 | not checked | 1 point missed |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 4x1 | 8 | 12 | 90 | 0 | 226 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 14 | 24 | 152 | 0 | 379 | 8 of 12 | as written; settled; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |

86918 constraint runs in all.

Generated by `overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_sdfbbp_1 --reprove --keep-from lib --out build/runs/reprove_tt_1p20V_25C_sg13g2_sdfbbp_1/lib --build build/runs/reprove_tt_1p20V_25C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.

## The audit of the tables that the re-proof failed, the rest kept after their verdict pairs


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 0 | 0, 0 | 0 | 0 (0) | 864 (0) | 0 (0, 0) | none |
| non_seq_hold | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 84 (0) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 98 (0) | 0 (0, 0) | none |
| pulse width | 4 | 0 | 15 | 9.67, 13 | 15 | 26 (0) | 90 (0) | 1 (1, 20) | none |
| recovery | 2 | 0 | 0 | 0, 0 | 0 | 0 (0) | 420 (0) | 0 (0, 0) | none |
| removal | 2 | 0 | 0 | 0, 0 | 0 | 0 (0) | 342 (0) | 0 (0, 0) | none |
| setup | 8 | 0 | 0 | 0, 0 | 0 | 0 (0) | 872 (0) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- pulse width: 31.87 ps (sg13g2_sdfbbp_1 min_pulse_width of SET_B low at slew 2093 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 5x9 | 0 | 90 | 72 | 0 | 538 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x10 | 0 | 140 | 90 | 0 | 970 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x6 | 0 | 72 | 48 | 0 | 372 | 8 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 9x8 | 0 | 144 | 48 | 0 | 552 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x7 | 0 | 70 | 63 | 0 | 450 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x9 | 0 | 108 | 81 | 0 | 747 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 5x6 | 0 | 60 | 54 | 0 | 354 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 9x8 | 0 | 144 | 56 | 0 | 920 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x9 | 0 | 126 | 81 | 0 | 879 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x7 | 0 | 98 | 56 | 0 | 566 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 0 | 128 | 48 | 0 | 687 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 0 | 84 | 60 | 0 | 522 | 10 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 5x8 | 0 | 80 | 64 | 0 | 529 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 8x10 | 0 | 160 | 90 | 0 | 1109 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 0 | 72 | 48 | 0 | 372 | 8 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 10x8 | 0 | 160 | 56 | 0 | 925 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 9x10 | 0 | 180 | 100 | 0 | 1180 | 10 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 10x9 | 0 | 180 | 0 | 0 | 1350 | 10 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 10x12 | 0 | 240 | 120 | 0 | 1592 | 10 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x9 | 0 | 162 | 0 | 0 | 1518 | 10 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 7x7 | 0 | 98 | 84 | 0 | 760 | 12 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 0 | 84 | 0 | 0 | 834 | 12 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 4x1 | 0 | 8 | 24 | 0 | 52 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 4x1 | 39 | 18 | 78 | 0 | 297 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 4x1 | 41 | 18 | 117 | 0 | 452 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 65 | 46 | 209 | 1 | 768 | 8 of 12 | as written; settled; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |

19295 constraint runs in all.

Generated by `overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_sdfbbp_1 --constraints min_pulse_width/fall --keep-from lib --out lib --build build/runs/tt_1p20V_25C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.
