# Findings against the shipped tables

Written by overdrive-audit findings from make findings on the committed libraries at commit e270235. Each finding compares one index point of a table that the kit ships for our cells with our table interpolated there. Our plain netlists have no wiring, so ours are expected to be faster, and the bands are lopsided (grids/findings.toml). The full list is build/findings/findings.csv.

| Corner | Cells compared |
|---|---|
| tt_1p20V_25C | sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_slgcp_1 |
| ss_1p08V_125C | sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_slgcp_1 |
| ff_1p32V_m40C | sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_slgcp_1 |

## Actions

| Action | tt_1p20V_25C | ss_1p08V_125C | ff_1p32V_m40C |
|---|---|---|---|
| keep | 4606 | 4537 | 4657 |
| shipped optimistic | 1480 | 1499 | 1466 |
| shipped pessimistic | 694 | 739 | 659 |
| sign differs | 7 | 12 | 5 |
| missing from ours | 703 | 703 | 703 |
| missing from the kit | 752 | 752 | 752 |

## Arc classes

Errors are ours against shipped, in percent, and in picoseconds for constraints.

| Corner | Class | Points | Median error | 90th percentile of abs error | Optimistic | Pessimistic | Sign differs | Missing from ours | Missing from the kit |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | clock to output | 2156 | -2.27 % | 5.82 % | 0 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | data to output | 588 | -1.13 % | 4.57 % | 0 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | reset and set to output | 882 | -1.63 % | 5.96 % | 11 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | setup | 368 | 11.1 ps | 57.3 ps | 192 | 5 | 3 | 0 | 0 |
| tt_1p20V_25C | hold | 368 | 2.68 ps | 58.9 ps | 95 | 30 | 4 | 0 | 0 |
| tt_1p20V_25C | recovery | 80 | 12.5 ps | 44.5 ps | 45 | 1 | 0 | 0 | 0 |
| tt_1p20V_25C | removal | 80 | -8.14 ps | 22.2 ps | 4 | 2 | 0 | 0 | 0 |
| tt_1p20V_25C | pulse width | 60 | -1.06e+03 ps | 3.66e+03 ps | 1 | 47 | 0 | 0 | 0 |
| tt_1p20V_25C | pin capacitance | 66 | -4.65 % | 24.8 % | 9 | 3 | 0 | 0 | 0 |
| tt_1p20V_25C | internal power | 2065 | 27.3 % | 212 % | 1123 | 606 | 0 | 699 | 652 |
| tt_1p20V_25C | leakage | 74 | -6.29 % | 7.14 % | 0 | 0 | 0 | 4 | 100 |
| ss_1p08V_125C | clock to output | 2156 | -2.16 % | 5.94 % | 0 | 0 | 0 | 0 | 0 |
| ss_1p08V_125C | data to output | 588 | -0.884 % | 3.98 % | 0 | 0 | 0 | 0 | 0 |
| ss_1p08V_125C | reset and set to output | 882 | -1.08 % | 5.71 % | 14 | 0 | 0 | 0 | 0 |
| ss_1p08V_125C | setup | 368 | 13.3 ps | 73 ps | 215 | 14 | 3 | 0 | 0 |
| ss_1p08V_125C | hold | 368 | -4.23 ps | 72.8 ps | 105 | 70 | 8 | 0 | 0 |
| ss_1p08V_125C | recovery | 80 | 8.33 ps | 61.8 ps | 38 | 8 | 1 | 0 | 0 |
| ss_1p08V_125C | removal | 80 | -14.3 ps | 33.1 ps | 4 | 19 | 0 | 0 | 0 |
| ss_1p08V_125C | pulse width | 60 | -905 ps | 3.44e+03 ps | 4 | 47 | 0 | 0 | 0 |
| ss_1p08V_125C | pin capacitance | 66 | -2.83 % | 26 % | 12 | 4 | 0 | 0 | 0 |
| ss_1p08V_125C | internal power | 2065 | 28.3 % | 164 % | 1106 | 577 | 0 | 699 | 652 |
| ss_1p08V_125C | leakage | 74 | -1.1 % | 3.13 % | 1 | 0 | 0 | 4 | 100 |
| ff_1p32V_m40C | clock to output | 2156 | -2.59 % | 6.04 % | 0 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | data to output | 588 | -1.31 % | 4.44 % | 0 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | reset and set to output | 882 | -1.85 % | 5.54 % | 12 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | setup | 368 | 11.9 ps | 44.8 ps | 204 | 2 | 3 | 0 | 0 |
| ff_1p32V_m40C | hold | 368 | -1.14 ps | 42.8 ps | 59 | 27 | 2 | 0 | 0 |
| ff_1p32V_m40C | recovery | 80 | 10.5 ps | 56.3 ps | 42 | 2 | 0 | 0 | 0 |
| ff_1p32V_m40C | removal | 80 | -8.15 ps | 16.3 ps | 1 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | pulse width | 60 | -1.18e+03 ps | 3.8e+03 ps | 0 | 47 | 0 | 0 | 0 |
| ff_1p32V_m40C | pin capacitance | 66 | 0.572 % | 27.1 % | 16 | 3 | 0 | 0 | 0 |
| ff_1p32V_m40C | internal power | 2065 | 25.8 % | 244 % | 1132 | 578 | 0 | 699 | 652 |
| ff_1p32V_m40C | leakage | 74 | -3.83 % | 4.62 % | 0 | 0 | 0 | 4 | 100 |

## Worst findings

The three largest errors of each arc class that are not kept, at each corner.

| Corner | Cell | Arc | Point | Shipped | Ours | Error | Action |
|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 18.6 ps, 1 fF | 26.142 ps | 35.802 ps | 36.95 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 174 ps, 1 fF | 26.152 ps | 35.781 ps | 36.82 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 96.6 ps, 1 fF | 26.151 ps | 35.77 ps | 36.78 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 2507 ps | 316.54 ps | 793.07 ps | 476.5 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 1263 ps | 181.6 ps | 413.08 ps | 231.5 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | SCE against CLK setup_rising fall_constraint | 18.6 ps, 2507 ps | -58.536 ps | 88.537 ps | 147.1 ps | sign differs |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 2507 ps | -374.85 ps | -134.72 ps | 240.1 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 1263 ps | -416.56 ps | -209.85 ps | 206.7 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 1263 ps, 2507 ps | -233.18 ps | -48.091 ps | 185.1 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 18.6 ps | 951.69 ps | 1103.4 ps | 151.7 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 516.4 ps | 632.87 ps | 760.61 ps | 127.7 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 1263 ps, 18.6 ps | 399.63 ps | 480.07 ps | 80.44 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK removal_rising rise_constraint | 2507 ps, 2507 ps | 123.97 ps | 94.915 ps | -29.05 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK removal_rising rise_constraint | 18.6 ps, 2507 ps | 352.66 ps | 327.57 ps | -25.09 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 18.6 ps | -412.02 ps | -396.53 ps | 15.49 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 437.05 ps | -3701 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 439 ps | -3699 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 442.38 ps | -3696 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dlhq_1 | GATE fall_capacitance | - | 1.6878 fF | 2.5017 fF | 48.22 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | SCD fall_capacitance | - | 2.8406 fF | 1.9849 fF | -30.12 % | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | GATE_N fall_capacitance | - | 1.9733 fF | 2.5128 fF | 27.34 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 108 fF | -0.019401 fJ | 26.067 fJ | 2609 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 64.8 fF | 0.0016 fJ | 26.038 fJ | 2604 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 39 fF | -0.028102 fJ | 26.003 fJ | 2603 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 18.6 ps, 1 fF | 41.076 ps | 58.515 ps | 42.46 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 96.6 ps, 1 fF | 41.106 ps | 58.526 ps | 42.38 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 174 ps, 1 fF | 41.108 ps | 58.509 ps | 42.33 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 2507 ps | 394.79 ps | 883.78 ps | 489 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 1263 ps | 233.03 ps | 471.66 ps | 238.6 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | SCE against CLK setup_rising fall_constraint | 18.6 ps, 2507 ps | -39.647 ps | 182.71 ps | 222.4 ps | sign differs |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 2507 ps | -554.89 ps | -220.29 ps | 334.6 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 1263 ps | -619.96 ps | -333.57 ps | 286.4 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 1263 ps, 2507 ps | -346.18 ps | -95.927 ps | 250.3 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 2507 ps | 560.79 ps | 298.2 ps | -262.6 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | RESET_B against CLK recovery_rising rise_constraint | 2507 ps, 2507 ps | 811.67 ps | 628.72 ps | -183 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | RESET_B against CLK recovery_rising rise_constraint | 2507 ps, 1263 ps | 908.1 ps | 734.14 ps | -174 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against CLK removal_rising rise_constraint | 18.6 ps, 2507 ps | 509.16 ps | 468.67 ps | -40.5 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | RESET_B against GATE_N removal_rising rise_constraint | 2507 ps, 2507 ps | 200.71 ps | 161.93 ps | -38.78 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | RESET_B against GATE_N removal_rising rise_constraint | 1263 ps, 2507 ps | 272.49 ps | 235.6 ps | -36.89 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 656.5 ps | -3482 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 657.16 ps | -3481 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | GATE_N against GATE_N min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 661.76 ps | -3476 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_dlhq_1 | GATE fall_capacitance | - | 1.5531 fF | 2.3513 fF | 51.39 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | D fall_capacitance | - | 1.8462 fF | 2.3928 fF | 29.61 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | GATE_N fall_capacitance | - | 1.8278 fF | 2.3628 fF | 29.27 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 300 fF | 0.088701 fJ | 17.778 fJ | 1769 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 64.8 fF | 0.1615 fJ | 17.707 fJ | 1755 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 39 fF | 0.1421 fJ | 17.68 fJ | 1754 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | leakage_power value when !Q & !SCE & CLK & D & Q_N & RESET_B & SCD & SET_B | - | 3731.1 pW | 4110.7 pW | 10.18 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 18.6 ps, 1 fF | 18.357 ps | 24.621 ps | 34.12 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 96.6 ps, 1 fF | 18.382 ps | 24.648 ps | 34.09 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 174 ps, 1 fF | 18.462 ps | 24.619 ps | 33.35 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 2507 ps | 284.16 ps | 649.64 ps | 365.5 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 1263 ps | 158.45 ps | 339.38 ps | 180.9 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D against GATE_N setup_rising fall_constraint | 18.6 ps, 2507 ps | 168.13 ps | 284.23 ps | 116.1 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 2507 ps | -271.54 ps | -82.075 ps | 189.5 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 1263 ps | -303.56 ps | -139.03 ps | 164.5 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 1263 ps, 2507 ps | -165.38 ps | -20.765 ps | 144.6 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 18.6 ps | 862.65 ps | 1039.4 ps | 176.8 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 516.4 ps | 569.64 ps | 708.86 ps | 139.2 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfrbpq_1 | RESET_B against CLK recovery_rising rise_constraint | 2507 ps, 18.6 ps | 1102.8 ps | 1226.7 ps | 123.9 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 18.6 ps | -279.8 ps | -267.65 ps | 12.15 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfrbpq_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 272.69 ps | -3865 ps | shipped pessimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 273.02 ps | -3865 ps | shipped pessimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 275.25 ps | -3863 ps | shipped pessimistic |
| ff_1p32V_m40C | sg13g2_dlhq_1 | GATE fall_capacitance | - | 1.8398 fF | 2.8797 fF | 56.53 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D fall_capacitance | - | 1.998 fF | 2.7324 fF | 36.76 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | GATE_N fall_capacitance | - | 2.1413 fF | 2.9066 fF | 35.74 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 180 fF | -0.075199 fJ | 46.52 fJ | 4659 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 300 fF | 0.1784 fJ | 46.557 fJ | 4638 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 64.8 fF | 0.0793 fJ | 46.447 fJ | 4637 % | shipped optimistic |
