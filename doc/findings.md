# Findings against the shipped tables

Written by overdrive-audit findings from make findings on the committed libraries of lib/ at commit 1e346d6. Each finding compares one index point of a table that the kit ships for our cells with our table interpolated there. Our plain netlists have no wiring, so ours are expected to be faster, and the bands are lopsided (grids/findings.toml). The full list is build/findings/findings.csv.

Not compared, because they have no libraries yet: ss_1p08V_125C ff_1p32V_m40C.

## Actions

| Action | tt_1p20V_25C |
|---|---|
| keep | 4564 |
| shipped optimistic | 1455 |
| shipped pessimistic | 700 |
| sign differs | 4 |
| missing from ours | 767 |
| missing from the kit | 760 |

## Arc classes

Errors are ours against shipped, in percent, and in picoseconds for constraints.

| Corner | Class | Points | Median error | 90th percentile of abs error | Optimistic | Pessimistic | Sign differs | Missing from ours | Missing from the kit |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | clock to output | 2156 | -2.27 % | 5.82 % | 0 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | data to output | 588 | -1.13 % | 4.57 % | 0 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | reset and set to output | 882 | -1.63 % | 5.96 % | 11 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | setup | 336 | 8.95 ps | 58.2 ps | 160 | 13 | 2 | 32 | 4 |
| tt_1p20V_25C | hold | 336 | 1.07 ps | 35.6 ps | 64 | 30 | 2 | 32 | 4 |
| tt_1p20V_25C | recovery | 80 | 12.5 ps | 44.5 ps | 45 | 1 | 0 | 0 | 0 |
| tt_1p20V_25C | removal | 80 | -8.14 ps | 22.2 ps | 4 | 2 | 0 | 0 | 0 |
| tt_1p20V_25C | pulse width | 60 | -1.06e+03 ps | 3.66e+03 ps | 1 | 47 | 0 | 0 | 0 |
| tt_1p20V_25C | pin capacitance | 66 | 34.8 % | 70.7 % | 47 | 1 | 0 | 0 | 0 |
| tt_1p20V_25C | internal power | 2065 | 27.3 % | 212 % | 1123 | 606 | 0 | 699 | 652 |
| tt_1p20V_25C | leakage | 74 | -6.29 % | 7.14 % | 0 | 0 | 0 | 4 | 100 |

## Worst findings

The three largest errors of each arc class that are not kept, at each corner.

| Corner | Cell | Arc | Point | Shipped | Ours | Error | Action |
|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 18.6 ps, 1 fF | 26.142 ps | 35.803 ps | 36.95 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 174 ps, 1 fF | 26.152 ps | 35.781 ps | 36.82 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 96.6 ps, 1 fF | 26.151 ps | 35.77 ps | 36.78 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 2507 ps | 316.54 ps | 793.07 ps | 476.5 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 1263 ps | 181.6 ps | 413.08 ps | 231.5 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | SCE against CLK setup_rising fall_constraint | 18.6 ps, 2507 ps | -58.536 ps | 88.537 ps | 147.1 ps | sign differs |
| tt_1p20V_25C | sg13g2_dfrbp_2 | D against CLK hold_rising fall_constraint | 2507 ps, 18.6 ps | -420.12 ps | -278.13 ps | 142 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | D against CLK hold_rising rise_constraint | 2507 ps, 18.6 ps | -336.47 ps | -229.52 ps | 106.9 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | D against CLK hold_rising fall_constraint | 1263 ps, 18.6 ps | -304.47 ps | -212.63 ps | 91.84 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 18.6 ps | 951.69 ps | 1103.4 ps | 151.7 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 516.4 ps | 632.87 ps | 760.61 ps | 127.7 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 1263 ps, 18.6 ps | 399.63 ps | 480.07 ps | 80.44 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK removal_rising rise_constraint | 2507 ps, 2507 ps | 123.97 ps | 94.915 ps | -29.05 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK removal_rising rise_constraint | 18.6 ps, 2507 ps | 352.66 ps | 327.57 ps | -25.09 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 18.6 ps | -412.02 ps | -396.53 ps | 15.49 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 437.05 ps | -3701 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 439 ps | -3699 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 442.38 ps | -3696 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dlhq_1 | GATE fall_capacitance | - | 1.6878 fF | 3.8375 fF | 127.4 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_slgcp_1 | GATE fall_capacitance | - | 1.527 fF | 3.2464 fF | 112.6 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | GATE_N fall_capacitance | - | 1.9733 fF | 3.8375 fF | 94.47 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 108 fF | -0.019401 fJ | 26.067 fJ | 2609 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 64.8 fF | 0.0016 fJ | 26.038 fJ | 2604 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 39 fF | -0.028102 fJ | 26.003 fJ | 2603 % | shipped optimistic |
