# Constraint gates of sg13g2_sdfbbp_1 at ff_1p32V_m40C

The gate reports of the runs that made this library, in the order they ran, each as the run wrote it.

## The audit of the tables that moved under the state histories (the rest kept after their verdict pairs)


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 462 | 7.82, 18 | 1006 | 2695 (357) | 7402 (714) | 1 (1, 288) | none |
| non_seq_hold | 1 | 0 | 42 | 8.07, 17 | 78 | 232 (30) | 620 (60) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 72 | 7.5, 17 | 176 | 471 (68) | 1328 (136) | 1 (1, 562) | none |
| pulse width | 4 | 0 | 0 | 0, 0 | 0 | 0 (0) | 44 (0) | 0 (0, 0) | none |
| recovery | 2 | 0 | 268 | 6.65, 18 | 620 | 1830 (273) | 5090 (546) | 1 (1, 2822) | none |
| removal | 2 | 0 | 162 | 8.27, 19 | 300 | 960 (128) | 2520 (256) | 0 (0, 0) | none |
| setup | 8 | 0 | 412 | 8.3, 19 | 808 | 2333 (305) | 6282 (610) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 20.26 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 12.18 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 32.17 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 39.34 ps, related slew 2507 ps)
- recovery: 53.39 ps (sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 13.16 ps (sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- setup: 23.67 ps (sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 6x7 | 373 | 620 | 304 | 0 | 5104 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x9 | 511 | 988 | 350 | 0 | 6293 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x7 | 356 | 620 | 342 | 0 | 5692 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 10x9 | 627 | 1464 | 300 | 0 | 8261 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x7 | 345 | 620 | 342 | 0 | 5538 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x8 | 397 | 758 | 295 | 0 | 4605 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 6x6 | 293 | 546 | 330 | 0 | 5216 | 10 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 9x8 | 510 | 1192 | 315 | 0 | 7145 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 472 | 860 | 295 | 0 | 5237 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x8 | 464 | 828 | 396 | 0 | 6947 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 9x8 | 568 | 1270 | 265 | 1 | 7178 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 381 | 620 | 330 | 0 | 6373 | 10 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x7 | 344 | 620 | 242 | 0 | 4381 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed | written |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x9 | 513 | 988 | 345 | 0 | 6138 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 317 | 546 | 135 | 0 | 3266 | 9 of 10 | as written; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 8x9 | 561 | 1144 | 350 | 0 | 7627 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 8x9 | 601 | 1104 | 490 | 0 | 8575 | 11 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 9x9 | 666 | 1260 | 0 | 0 | 8570 | 11 of 13 | as written; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 14x14 | 1182 | 3986 | 850 | 1 | 19142 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x9 | 673 | 1260 | 0 | 0 | 8644 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | written |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 9x8 | 540 | 1328 | 624 | 1 | 13805 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 339 | 620 | 0 | 0 | 5906 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 5x1 | 0 | 10 | 30 | 0 | 65 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 5x1 | 0 | 10 | 30 | 0 | 65 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 5x1 | 0 | 10 | 45 | 0 | 95 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 0 | 14 | 56 | 0 | 119 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |

159987 constraint runs in all.

Generated by `overdrive-audit audit --corner ff_1p32V_m40C --cells sg13g2_sdfbbp_1 --constraints hold_rising/fall,hold_rising/rise,non_seq_hold_rising/rise,non_seq_setup_rising/rise,recovery_rising/rise,removal_rising/rise,setup_rising/fall,setup_rising/rise --keep-from lib --out lib --build build/runs/ff_1p32V_m40C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.

## The re-proof of every table of that library: a search at each index point and verdict pairs at each gate point


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 462 | 2, 2 | 0 | 2658 (350) | 5316 (700) | 0 (0, 0) | none |
| non_seq_hold | 1 | 0 | 42 | 2, 2 | 0 | 232 (30) | 464 (60) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 72 | 2.01, 3 | 0 | 422 (56) | 844 (112) | 0 (0, 0) | none |
| pulse width | 4 | 2 | 22 | 2.64, 5 | 0 | 20 (0) | 40 (0) | 0 (0, 0) | 5.165 ps (sg13g2_sdfbbp_1 min_pulse_width of CLK high, at grid point slew 2507 ps the committed table gives 342.7 ps and a search now 347.9 ps, 5.165 ps apart against a resolution of 4.349 ps) |
| recovery | 2 | 0 | 268 | 2.01, 3 | 0 | 1657 (225) | 3314 (450) | 0 (0, 0) | none |
| removal | 2 | 0 | 162 | 2, 2 | 0 | 960 (128) | 1920 (256) | 0 (0, 0) | none |
| setup | 8 | 0 | 412 | 2.01, 3 | 0 | 2333 (305) | 4666 (610) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 20.26 ps (sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_hold: 12.18 ps (sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- non_seq_setup: 32.17 ps (sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint at constrained slew 39.34 ps, related slew 2507 ps)
- pulse width: 21.09 ps (sg13g2_sdfbbp_1 min_pulse_width of SET_B low at slew 2093 ps)
- recovery: 53.39 ps (sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 13.16 ps (sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- setup: 23.67 ps (sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 6x7 | 84 | 464 | 296 | 0 | 3076 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x9 | 128 | 728 | 341 | 0 | 3689 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x7 | 84 | 464 | 333 | 0 | 3453 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 10x9 | 180 | 1076 | 294 | 0 | 5229 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x7 | 85 | 464 | 333 | 0 | 3448 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x8 | 96 | 538 | 277 | 0 | 2630 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 6x6 | 72 | 390 | 310 | 0 | 3203 | 10 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 9x8 | 144 | 844 | 301 | 0 | 4585 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 112 | 640 | 277 | 0 | 2941 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x8 | 113 | 640 | 387 | 0 | 4322 | 9 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 9x8 | 144 | 844 | 258 | 0 | 4123 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 84 | 464 | 310 | 0 | 3704 | 10 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x7 | 84 | 464 | 236 | 0 | 2657 | 8 of 12 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x9 | 127 | 728 | 336 | 0 | 3623 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 72 | 390 | 129 | 0 | 1593 | 9 of 10 | as written; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 8x9 | 144 | 844 | 343 | 0 | 4864 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 8x9 | 145 | 844 | 479 | 0 | 4951 | 11 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 9x9 | 162 | 960 | 0 | 0 | 4930 | 11 of 13 | as written; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 14x14 | 393 | 2470 | 790 | 0 | 11137 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x9 | 162 | 960 | 0 | 0 | 5243 | 10 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 9x8 | 145 | 844 | 588 | 0 | 7898 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 84 | 464 | 0 | 0 | 3557 | 12 of 13 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned; settled, then SET_B pulsed; SET_B held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 5x1 | 17 | 0 | 30 | 0 | 91 | 6 of 10 | not checked | 1 point missed |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 5x1 | 13 | 0 | 30 | 0 | 75 | 6 of 10 | not checked | 1 point missed |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 5x1 | 14 | 16 | 117 | 0 | 314 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 14 | 24 | 152 | 0 | 379 | 8 of 12 | as written; settled; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |

95715 constraint runs in all.

Generated by `overdrive-audit audit --corner ff_1p32V_m40C --cells sg13g2_sdfbbp_1 --reprove --keep-from lib --out build/runs/ff_1p32V_m40C_sg13g2_sdfbbp_1/reprove --build build/runs/ff_1p32V_m40C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.

## The audit of the tables that the re-proof failed, the rest kept after their verdict pairs


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 0 | 0, 0 | 0 | 0 (0) | 924 (0) | 0 (0, 0) | none |
| non_seq_hold | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 84 (0) | 0 (0, 0) | none |
| non_seq_setup | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 144 (0) | 0 (0, 0) | none |
| pulse width | 4 | 0 | 22 | 8.91, 13 | 22 | 36 (0) | 116 (0) | 0 (0, 0) | none |
| recovery | 2 | 0 | 0 | 0, 0 | 0 | 0 (0) | 536 (0) | 0 (0, 0) | none |
| removal | 2 | 0 | 0 | 0, 0 | 0 | 0 (0) | 324 (0) | 0 (0, 0) | none |
| setup | 8 | 0 | 0 | 0, 0 | 0 | 0 (0) | 824 (0) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- pulse width: 21.09 ps (sg13g2_sdfbbp_1 min_pulse_width of SET_B low at slew 2093 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint | 6x7 | 0 | 84 | 56 | 0 | 489 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, fall_constraint | 7x9 | 0 | 126 | 81 | 0 | 867 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, rise_constraint | 6x7 | 0 | 84 | 63 | 0 | 483 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint | 10x9 | 0 | 180 | 54 | 0 | 686 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x7 | 0 | 84 | 63 | 0 | 533 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCD to CLK when SCE, fall_constraint | 6x8 | 0 | 96 | 72 | 0 | 666 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, rise_constraint | 6x6 | 0 | 72 | 60 | 0 | 456 | 10 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCD to CLK when SCE, fall_constraint | 9x8 | 0 | 144 | 56 | 0 | 916 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 0 | 112 | 72 | 0 | 776 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x8 | 0 | 112 | 72 | 0 | 704 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 9x8 | 0 | 144 | 48 | 0 | 686 | 6 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 0 | 84 | 60 | 0 | 522 | 10 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x7 | 0 | 84 | 56 | 0 | 540 | 8 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x9 | 0 | 126 | 81 | 0 | 858 | 9 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 0 | 72 | 54 | 0 | 414 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 8x9 | 0 | 144 | 63 | 0 | 744 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 recovery_rising RESET_B to CLK, rise_constraint | 8x9 | 0 | 144 | 99 | 0 | 1035 | 11 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 removal_rising RESET_B to CLK, rise_constraint | 9x9 | 0 | 162 | 0 | 0 | 1296 | 11 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 recovery_rising SET_B to CLK, rise_constraint | 14x14 | 0 | 392 | 140 | 0 | 2596 | 10 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 removal_rising SET_B to CLK, rise_constraint | 9x9 | 0 | 162 | 0 | 0 | 1469 | 10 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 non_seq_setup_rising SET_B to RESET_B, rise_constraint | 9x8 | 0 | 144 | 108 | 0 | 1094 | 12 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint | 7x6 | 0 | 84 | 0 | 0 | 802 | 12 of 13 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfbbp_1 min_pulse_width of CLK high | 5x1 | 45 | 26 | 103 | 0 | 393 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of CLK low | 5x1 | 45 | 26 | 103 | 0 | 396 | 6 of 10 | as written; settled; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of RESET_B low | 5x1 | 45 | 26 | 154 | 0 | 552 | 9 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfbbp_1 min_pulse_width of SET_B low | 7x1 | 61 | 38 | 185 | 0 | 641 | 8 of 12 | as written; settled; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; settled, then SCE pulsed; SCE held at its other level, then returned | written |

20614 constraint runs in all.

Generated by `overdrive-audit audit --corner ff_1p32V_m40C --cells sg13g2_sdfbbp_1 --constraints min_pulse_width/fall,min_pulse_width/rise --keep-from lib --out lib --build build/runs/ff_1p32V_m40C_sg13g2_sdfbbp_1` with ngspice-45; each library's header gives its run.
