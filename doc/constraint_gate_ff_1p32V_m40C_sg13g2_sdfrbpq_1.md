# Constraint gates of sg13g2_sdfrbpq_1 at ff_1p32V_m40C

The gate reports of the runs that made this library, in the order they ran, each as the run wrote it.

## The audit of the tables that moved under the state histories (the rest kept after their verdict pairs)


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 367 | 8.62, 19 | 782 | 2085 (273) | 5734 (546) | 1 (1, 255) | none |
| pulse width | 3 | 0 | 0 | 0, 0 | 0 | 0 (0) | 36 (0) | 0 (0, 0) | none |
| recovery | 1 | 0 | 110 | 6.55, 17 | 269 | 773 (116) | 2166 (232) | 1 (1, 1170) | none |
| removal | 1 | 0 | 36 | 9.25, 18 | 78 | 195 (25) | 546 (50) | 0 (0, 0) | none |
| setup | 8 | 0 | 164 | 8.48, 19 | 344 | 905 (117) | 2918 (234) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 16.6 ps (sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- recovery: 63.61 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 28.97 ps)
- removal: 20.16 ps (sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 18.46 ps (sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 6x6 | 311 | 546 | 330 | 0 | 5472 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 7x8 | 0 | 112 | 72 | 0 | 632 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 7x5 | 306 | 500 | 189 | 0 | 3706 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 7x8 | 479 | 900 | 315 | 0 | 6138 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x6 | 313 | 546 | 330 | 0 | 5508 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 7x8 | 0 | 112 | 72 | 0 | 632 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 7x5 | 306 | 500 | 189 | 0 | 3694 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 7x8 | 477 | 900 | 315 | 0 | 6170 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 455 | 860 | 405 | 0 | 6982 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 0 | 84 | 60 | 0 | 522 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 545 | 1002 | 315 | 0 | 7039 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x5 | 314 | 592 | 196 | 1 | 4089 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 311 | 546 | 330 | 0 | 5366 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 0 | 112 | 72 | 0 | 632 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x5 | 273 | 440 | 189 | 0 | 3266 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 463 | 900 | 315 | 0 | 6344 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 10x11 | 721 | 2166 | 670 | 1 | 17688 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 333 | 546 | 0 | 0 | 5215 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 7x1 | 0 | 14 | 49 | 0 | 105 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 5x1 | 0 | 10 | 45 | 0 | 95 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 6x1 | 0 | 12 | 54 | 0 | 114 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |

89409 constraint runs in all.

Generated by `overdrive-audit audit --corner ff_1p32V_m40C --cells sg13g2_sdfrbpq_1 --constraints hold_rising/fall,hold_rising/rise,recovery_rising/rise,removal_rising/rise,setup_rising/rise --keep-from lib --out lib --build build/runs/ff_1p32V_m40C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.

## The re-proof of every table of that library: a search at each index point and verdict pairs at each gate point


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 367 | 2, 2 | 0 | 2053 (267) | 4106 (534) | 0 (0, 0) | none |
| pulse width | 3 | 1 | 18 | 2.56, 4 | 0 | 20 (0) | 40 (0) | 0 (0, 0) | 1.345 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low, at grid point slew 18.6 ps the committed table gives 72.39 ps and a search now 73.74 ps, 1.345 ps apart against a resolution of 0.9217 ps) |
| recovery | 1 | 0 | 110 | 2.01, 3 | 0 | 668 (90) | 1336 (180) | 0 (0, 0) | none |
| removal | 1 | 0 | 36 | 2, 2 | 0 | 195 (25) | 390 (50) | 0 (0, 0) | none |
| setup | 8 | 4 | 374 | 2.57, 9 | 0 | 905 (117) | 1810 (234) | 0 (0, 0) | 1.214 ps (sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint, at grid point constrained slew 80.82 ps, related slew 2507 ps the committed table gives 67.98 ps and a search now 69.2 ps, 1.214 ps apart against a resolution of 0.865 ps) |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 16.6 ps (sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- pulse width: 18.45 ps (sg13g2_sdfrbpq_1 min_pulse_width of CLK high at slew 2093 ps)
- recovery: 63.61 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 28.97 ps)
- removal: 20.16 ps (sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 18.46 ps (sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 6x6 | 72 | 390 | 310 | 0 | 3235 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 7x8 | 177 | 0 | 72 | 0 | 1071 | 9 of 10 | not checked | 4 points missed |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 7x5 | 70 | 376 | 175 | 0 | 2204 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 7x8 | 112 | 640 | 301 | 0 | 3600 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x6 | 72 | 390 | 310 | 0 | 3232 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 7x8 | 177 | 0 | 72 | 0 | 1072 | 9 of 10 | not checked | 3 points missed |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 7x5 | 70 | 376 | 175 | 0 | 2204 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 7x8 | 112 | 640 | 301 | 0 | 3701 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 112 | 640 | 387 | 0 | 4351 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 119 | 0 | 60 | 0 | 760 | 10 of 12 | not checked | 1 point missed |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 128 | 742 | 301 | 0 | 4356 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x5 | 70 | 376 | 175 | 0 | 2204 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 73 | 390 | 310 | 0 | 3252 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 161 | 0 | 72 | 0 | 938 | 9 of 10 | not checked | 1 point missed |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x5 | 60 | 316 | 175 | 0 | 1881 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 112 | 640 | 301 | 0 | 3828 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 10x11 | 221 | 1336 | 610 | 0 | 10313 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 72 | 390 | 0 | 0 | 2995 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 7x1 | 17 | 24 | 133 | 0 | 340 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 5x1 | 10 | 16 | 117 | 0 | 292 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 6x1 | 19 | 0 | 54 | 0 | 142 | 9 of 10 | not checked | 1 point missed |

55971 constraint runs in all.

Generated by `overdrive-audit audit --corner ff_1p32V_m40C --cells sg13g2_sdfrbpq_1 --reprove --keep-from lib --out build/runs/reprove_ff_1p32V_m40C_sg13g2_sdfrbpq_1/lib --build build/runs/reprove_ff_1p32V_m40C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.

## The audit of the tables that the re-proof failed, the rest kept after their verdict pairs


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 0 | 0, 0 | 0 | 0 (0) | 734 (0) | 0 (0, 0) | none |
| pulse width | 3 | 0 | 11 | 9.55, 12 | 12 | 18 (0) | 74 (0) | 0 (0, 0) | none |
| recovery | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 220 (0) | 0 (0, 0) | none |
| removal | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 72 (0) | 0 (0, 0) | none |
| setup | 8 | 0 | 210 | 8.53, 19 | 468 | 1192 (156) | 3648 (312) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- pulse width: 27.95 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)
- setup: 19.81 ps (sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 6x6 | 0 | 72 | 60 | 0 | 469 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 7x8 | 484 | 900 | 390 | 0 | 6917 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 7x5 | 0 | 70 | 35 | 0 | 315 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 7x8 | 0 | 112 | 56 | 0 | 616 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 6x6 | 0 | 72 | 60 | 0 | 461 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 7x8 | 485 | 900 | 390 | 0 | 6893 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 7x5 | 0 | 70 | 35 | 0 | 315 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 7x8 | 0 | 112 | 56 | 0 | 700 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 0 | 112 | 72 | 0 | 675 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 7x6 | 345 | 620 | 330 | 0 | 6026 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x8 | 0 | 128 | 56 | 0 | 694 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 7x5 | 0 | 70 | 35 | 0 | 315 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 6x6 | 0 | 72 | 60 | 0 | 464 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 478 | 900 | 405 | 0 | 7429 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x5 | 0 | 60 | 35 | 0 | 275 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 7x8 | 0 | 112 | 56 | 0 | 604 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 10x11 | 0 | 220 | 110 | 0 | 1330 | 10 of 11 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 0 | 72 | 0 | 0 | 481 | 10 of 11 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 7x1 | 0 | 14 | 49 | 0 | 105 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 5x1 | 52 | 26 | 154 | 0 | 589 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 6x1 | 53 | 34 | 190 | 0 | 632 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |

36305 constraint runs in all.

Generated by `overdrive-audit audit --corner ff_1p32V_m40C --cells sg13g2_sdfrbpq_1 --constraints min_pulse_width/fall,setup_rising/fall --keep-from lib --out lib --build build/runs/ff_1p32V_m40C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.
