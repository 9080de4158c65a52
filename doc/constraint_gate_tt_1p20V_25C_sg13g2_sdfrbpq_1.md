# Constraint gates of sg13g2_sdfrbpq_1 at tt_1p20V_25C

The gate reports of the runs that made this library, in the order they ran, each as the run wrote it.

## The audit of the tables that moved under the state histories (the rest kept after their verdict pairs)


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 468 | 7.32, 19 | 1060 | 2853 (391) | 7898 (782) | 3 (3, 2203) | none |
| pulse width | 3 | 0 | 0 | 0, 0 | 0 | 0 (0) | 30 (0) | 0 (0, 0) | none |
| recovery | 1 | 0 | 63 | 7.84, 17 | 128 | 364 (48) | 984 (96) | 0 (0, 0) | none |
| removal | 1 | 0 | 36 | 8.14, 18 | 78 | 195 (25) | 546 (50) | 0 (0, 0) | none |
| setup | 8 | 0 | 419 | 7.52, 17 | 929 | 2561 (351) | 7060 (702) | 2 (2, 2590) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 23.36 ps (sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- recovery: 66.63 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 26.87 ps (sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 28.66 ps (sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 5x6 | 265 | 440 | 330 | 0 | 4495 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 9x11 | 667 | 1890 | 528 | 1 | 11586 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 6x5 | 257 | 440 | 189 | 0 | 3160 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 11x10 | 703 | 2014 | 406 | 1 | 11149 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x6 | 265 | 440 | 330 | 0 | 4511 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 9x10 | 627 | 1686 | 466 | 1 | 10653 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 6x5 | 258 | 440 | 189 | 0 | 3197 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 11x10 | 704 | 2014 | 406 | 1 | 11169 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 425 | 860 | 405 | 0 | 6732 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 6x6 | 278 | 546 | 330 | 0 | 5258 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x7 | 463 | 862 | 273 | 0 | 5986 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 6x5 | 263 | 496 | 196 | 1 | 3505 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 5x6 | 262 | 440 | 330 | 0 | 4505 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 6x8 | 363 | 758 | 405 | 0 | 6086 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x5 | 264 | 440 | 189 | 0 | 3220 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 9x8 | 514 | 1192 | 315 | 0 | 7538 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 7x9 | 494 | 984 | 500 | 0 | 9311 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 293 | 546 | 0 | 0 | 4977 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | written |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 6x1 | 0 | 12 | 42 | 0 | 90 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 4x1 | 0 | 8 | 36 | 0 | 76 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 0 | 10 | 45 | 0 | 95 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |

117299 constraint runs in all.

Generated by `overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_sdfrbpq_1 --constraints hold_rising/fall,hold_rising/rise,recovery_rising/rise,removal_rising/rise,setup_rising/fall,setup_rising/rise --keep-from lib --out lib --build build/runs/tt_1p20V_25C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.

## The re-proof of every table of that library: a search at each index point and verdict pairs at each gate point


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 468 | 2, 2 | 0 | 2710 (358) | 5420 (716) | 0 (0, 0) | none |
| pulse width | 3 | 1 | 15 | 2.67, 5 | 0 | 16 (0) | 32 (0) | 0 (0, 0) | 1.954 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low, at grid point slew 18.6 ps the committed table gives 109 ps and a search now 111 ps, 1.954 ps apart against a resolution of 1.387 ps) |
| recovery | 1 | 0 | 63 | 2, 2 | 0 | 364 (48) | 728 (96) | 0 (0, 0) | none |
| removal | 1 | 0 | 36 | 2, 2 | 0 | 195 (25) | 390 (50) | 0 (0, 0) | none |
| setup | 8 | 0 | 419 | 2, 3 | 0 | 2392 (314) | 4784 (628) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- hold: 23.36 ps (sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- pulse width: 25.68 ps (sg13g2_sdfrbpq_1 min_pulse_width of CLK high at slew 2093 ps)
- recovery: 66.63 ps (sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 39.34 ps)
- removal: 26.87 ps (sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint at constrained slew 2507 ps, related slew 60.08 ps)
- setup: 28.66 ps (sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint at constrained slew 2507 ps, related slew 60.08 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 5x6 | 60 | 316 | 310 | 0 | 2700 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 9x11 | 199 | 1192 | 484 | 0 | 6805 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 6x5 | 60 | 316 | 175 | 0 | 1889 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 11x10 | 220 | 1336 | 385 | 0 | 6955 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x6 | 60 | 316 | 310 | 0 | 2701 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 9x10 | 181 | 1076 | 440 | 0 | 6244 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 6x5 | 60 | 316 | 175 | 0 | 1889 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 11x10 | 220 | 1336 | 385 | 0 | 7174 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 112 | 640 | 387 | 0 | 4336 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 6x6 | 72 | 390 | 310 | 0 | 3234 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x7 | 112 | 640 | 259 | 0 | 3617 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 6x5 | 60 | 316 | 175 | 0 | 1889 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 5x6 | 60 | 316 | 310 | 0 | 2698 | 10 of 12 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 6x8 | 96 | 538 | 387 | 0 | 3752 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x5 | 60 | 316 | 175 | 0 | 1881 | 7 of 8 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 9x8 | 144 | 844 | 301 | 0 | 4823 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 7x9 | 126 | 728 | 490 | 0 | 5848 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 72 | 390 | 0 | 0 | 2984 | 10 of 11 | as written; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed; SCE held at its other level, then returned | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 6x1 | 16 | 20 | 112 | 0 | 295 | 7 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 4x1 | 8 | 12 | 90 | 0 | 226 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | re-proved at the committed index and gate points |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 16 | 0 | 45 | 0 | 121 | 9 of 10 | not checked | 1 point missed |

72061 constraint runs in all.

Generated by `overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_sdfrbpq_1 --reprove --keep-from lib --out build/runs/reprove_tt_1p20V_25C_sg13g2_sdfrbpq_1/lib --build build/runs/reprove_tt_1p20V_25C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.

## The audit of the tables that the re-proof failed, the rest kept after their verdict pairs


Every gate point must pass at the greatest margin that the interpolated value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error is taken against the direct value. A gate point that misses joins the index, and the table is searched, probed and gated again, for at most 2 rounds.

| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |
|---|---|---|---|---|---|---|---|---|---|
| hold | 8 | 0 | 0 | 0, 0 | 0 | 0 (0) | 936 (0) | 0 (0, 0) | none |
| pulse width | 3 | 0 | 9 | 10.1, 12 | 8 | 14 (0) | 56 (0) | 0 (0, 0) | none |
| recovery | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 126 (0) | 0 (0, 0) | none |
| removal | 1 | 0 | 0 | 0, 0 | 0 | 0 (0) | 72 (0) | 0 (0, 0) | none |
| setup | 8 | 0 | 0 | 0, 0 | 0 | 0 (0) | 838 (0) | 0 (0, 0) | none |

A passing gate point bounds the error by its band without measuring it. The widest band held, per kind:

- pulse width: 38.53 ps (sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low at slew 2093 ps)

A margin passes when every history of the bench passes: the sequence as written, the same held until the nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At probe and gate points only the histories that fail a band below the table at some grid point run. Search, verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs column counts every run of the table.

| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | Near the table | Result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, rise_constraint | 5x6 | 0 | 60 | 60 | 0 | 394 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising D to CLK when !SCE, fall_constraint | 9x11 | 0 | 198 | 99 | 0 | 1202 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, rise_constraint | 6x5 | 0 | 60 | 35 | 0 | 275 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising D to CLK when !SCE, fall_constraint | 11x10 | 0 | 220 | 70 | 0 | 1170 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, rise_constraint | 5x6 | 0 | 60 | 60 | 0 | 394 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCD to CLK when SCE, fall_constraint | 9x10 | 0 | 180 | 90 | 0 | 1085 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, rise_constraint | 6x5 | 0 | 60 | 35 | 0 | 275 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCD to CLK when SCE, fall_constraint | 11x10 | 0 | 220 | 70 | 0 | 1370 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, rise_constraint | 7x8 | 0 | 112 | 72 | 0 | 673 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when D*!SCD, fall_constraint | 6x6 | 0 | 72 | 60 | 0 | 460 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, rise_constraint | 8x7 | 0 | 112 | 49 | 0 | 609 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when D*!SCD, fall_constraint | 6x5 | 0 | 60 | 35 | 0 | 275 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, rise_constraint | 5x6 | 0 | 60 | 60 | 0 | 396 | 10 of 12 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 setup_rising SCE to CLK when !D*SCD, fall_constraint | 6x8 | 0 | 96 | 72 | 0 | 582 | 9 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, rise_constraint | 6x5 | 0 | 60 | 35 | 0 | 275 | 7 of 8 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 hold_rising SCE to CLK when !D*SCD, fall_constraint | 9x8 | 0 | 144 | 56 | 0 | 830 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 recovery_rising RESET_B to CLK, rise_constraint | 7x9 | 0 | 126 | 90 | 0 | 795 | 10 of 11 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 removal_rising RESET_B to CLK, rise_constraint | 6x6 | 0 | 72 | 0 | 0 | 519 | 10 of 11 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK high | 6x1 | 0 | 12 | 42 | 0 | 90 | 7 of 10 | not checked | kept, a verdict pair at each of its index points |
| sg13g2_sdfrbpq_1 min_pulse_width of CLK low | 4x1 | 43 | 18 | 117 | 0 | 462 | 9 of 10 | as written; settled; settled, then D pulsed; D held at its other level, then returned; settled, then RESET_B pulsed; RESET_B held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |
| sg13g2_sdfrbpq_1 min_pulse_width of RESET_B low | 5x1 | 48 | 26 | 154 | 0 | 557 | 9 of 10 | as written; settled; settled, then CLK pulsed; CLK held at its other level, then returned; settled, then D pulsed; D held at its other level, then returned; settled, then SCD pulsed; SCD held at its other level, then returned; settled, then SCE pulsed | written |

12688 constraint runs in all.

Generated by `overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_sdfrbpq_1 --constraints min_pulse_width/fall --keep-from lib --out lib --build build/runs/tt_1p20V_25C_sg13g2_sdfrbpq_1` with ngspice-45; each library's header gives its run.
