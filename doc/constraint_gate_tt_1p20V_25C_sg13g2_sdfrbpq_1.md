# Constraint gate at tt_1p20V_25C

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
