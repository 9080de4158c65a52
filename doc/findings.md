# Findings against the shipped tables

Written by overdrive-audit findings from make findings on the committed libraries at commit c3cc20b. Each finding compares one index point of a table that the kit ships for our cells with our table interpolated there. Our plain netlists have no wiring, so ours are expected to be faster, and the bands are lopsided (grids/findings.toml). The full list is build/findings/findings.csv.

| Corner | Cells compared |
|---|---|
| tt_1p20V_25C | sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_slgcp_1 |
| ss_1p08V_125C | sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_slgcp_1 |
| ff_1p32V_m40C | sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_slgcp_1 |

## Actions

| Action | tt_1p20V_25C | ss_1p08V_125C | ff_1p32V_m40C |
|---|---|---|---|
| keep | 4553 | 4515 | 4633 |
| shipped optimistic | 1538 | 1543 | 1494 |
| shipped pessimistic | 689 | 718 | 655 |
| sign differs | 7 | 11 | 5 |
| missing from ours | 703 | 703 | 703 |
| missing from the kit | 752 | 752 | 752 |

## Arc classes

Errors are ours against shipped, in percent, and in picoseconds for constraints.

| Corner | Class | Points | Median error | 90th percentile of abs error | Optimistic | Pessimistic | Sign differs | Missing from ours | Missing from the kit |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | clock to output | 2156 | -2.24 % | 5.74 % | 0 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | data to output | 588 | -1.12 % | 4.56 % | 0 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | reset and set to output | 882 | -1.61 % | 5.79 % | 11 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | setup | 368 | 13.5 ps | 58.7 ps | 217 | 4 | 4 | 0 | 0 |
| tt_1p20V_25C | hold | 368 | 3.54 ps | 58.5 ps | 112 | 28 | 3 | 0 | 0 |
| tt_1p20V_25C | recovery | 80 | 17.8 ps | 49.9 ps | 53 | 1 | 0 | 0 | 0 |
| tt_1p20V_25C | removal | 80 | -4.05 ps | 20.3 ps | 12 | 0 | 0 | 0 | 0 |
| tt_1p20V_25C | pulse width | 60 | -1.06e+03 ps | 3.66e+03 ps | 1 | 47 | 0 | 0 | 0 |
| tt_1p20V_25C | pin capacitance | 66 | -4.65 % | 24.8 % | 9 | 3 | 0 | 0 | 0 |
| tt_1p20V_25C | internal power | 2065 | 27.2 % | 212 % | 1123 | 606 | 0 | 699 | 652 |
| tt_1p20V_25C | leakage | 74 | -6.29 % | 7.14 % | 0 | 0 | 0 | 4 | 100 |
| ss_1p08V_125C | clock to output | 2156 | -2.12 % | 5.85 % | 0 | 0 | 0 | 0 | 0 |
| ss_1p08V_125C | data to output | 588 | -0.899 % | 4.01 % | 0 | 0 | 0 | 0 | 0 |
| ss_1p08V_125C | reset and set to output | 882 | -1.06 % | 5.82 % | 14 | 0 | 0 | 0 | 0 |
| ss_1p08V_125C | setup | 368 | 16.6 ps | 72.8 ps | 232 | 10 | 4 | 0 | 0 |
| ss_1p08V_125C | hold | 368 | -0.424 ps | 75.8 ps | 115 | 63 | 6 | 0 | 0 |
| ss_1p08V_125C | recovery | 80 | 13.8 ps | 58.3 ps | 45 | 6 | 1 | 0 | 0 |
| ss_1p08V_125C | removal | 80 | -7.58 ps | 28.3 ps | 14 | 11 | 0 | 0 | 0 |
| ss_1p08V_125C | pulse width | 60 | -900 ps | 3.44e+03 ps | 4 | 47 | 0 | 0 | 0 |
| ss_1p08V_125C | pin capacitance | 66 | -2.83 % | 26 % | 12 | 4 | 0 | 0 | 0 |
| ss_1p08V_125C | internal power | 2065 | 28.3 % | 164 % | 1106 | 577 | 0 | 699 | 652 |
| ss_1p08V_125C | leakage | 74 | -1.1 % | 3.13 % | 1 | 0 | 0 | 4 | 100 |
| ff_1p32V_m40C | clock to output | 2156 | -2.56 % | 5.97 % | 0 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | data to output | 588 | -1.32 % | 4.46 % | 0 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | reset and set to output | 882 | -1.79 % | 5.62 % | 12 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | setup | 368 | 13.4 ps | 46.4 ps | 210 | 2 | 3 | 0 | 0 |
| ff_1p32V_m40C | hold | 368 | 0.133 ps | 44 ps | 63 | 23 | 2 | 0 | 0 |
| ff_1p32V_m40C | recovery | 80 | 13 ps | 67.2 ps | 51 | 2 | 0 | 0 | 0 |
| ff_1p32V_m40C | removal | 80 | -5.14 ps | 17.4 ps | 10 | 0 | 0 | 0 | 0 |
| ff_1p32V_m40C | pulse width | 60 | -1.17e+03 ps | 3.79e+03 ps | 0 | 47 | 0 | 0 | 0 |
| ff_1p32V_m40C | pin capacitance | 66 | 0.572 % | 27.1 % | 16 | 3 | 0 | 0 | 0 |
| ff_1p32V_m40C | internal power | 2065 | 25.7 % | 244 % | 1132 | 578 | 0 | 699 | 652 |
| ff_1p32V_m40C | leakage | 74 | -3.83 % | 4.62 % | 0 | 0 | 0 | 4 | 100 |

## Worst findings

The three largest errors of each arc class that are not kept, at each corner.

| Corner | Cell | Arc | Point | Shipped | Ours | Error | Action |
|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 18.6 ps, 1 fF | 26.142 ps | 35.822 ps | 37.03 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 96.6 ps, 1 fF | 26.151 ps | 35.823 ps | 36.98 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 174 ps, 1 fF | 26.152 ps | 35.775 ps | 36.8 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 2507 ps | 316.54 ps | 821.8 ps | 505.3 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 1263 ps | 181.6 ps | 431.69 ps | 250.1 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | SCE against CLK setup_rising fall_constraint | 18.6 ps, 2507 ps | -58.536 ps | 89.169 ps | 147.7 ps | sign differs |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 2507 ps | -374.85 ps | -133.49 ps | 241.4 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 1263 ps | -416.56 ps | -209.85 ps | 206.7 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 1263 ps, 2507 ps | -233.18 ps | -48.091 ps | 185.1 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 18.6 ps | 951.69 ps | 1103.4 ps | 151.7 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 516.4 ps | 632.87 ps | 767.17 ps | 134.3 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 1263 ps, 18.6 ps | 399.63 ps | 483.79 ps | 84.17 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 18.6 ps | -412.02 ps | -379.29 ps | 32.73 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 516.4 ps | -294.74 ps | -265.56 ps | 29.18 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 1263 ps, 18.6 ps | -301.9 ps | -277.25 ps | 24.65 ps | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 437.05 ps | -3701 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 439 ps | -3699 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dfrbp_2 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 442.38 ps | -3696 ps | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dlhq_1 | GATE fall_capacitance | - | 1.6878 fF | 2.5017 fF | 48.22 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | SCD fall_capacitance | - | 2.8406 fF | 1.9849 fF | -30.12 % | shipped pessimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | GATE_N fall_capacitance | - | 1.9733 fF | 2.5128 fF | 27.34 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 108 fF | -0.019401 fJ | 26.065 fJ | 2608 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 64.8 fF | 0.0016 fJ | 26.038 fJ | 2604 % | shipped optimistic |
| tt_1p20V_25C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 39 fF | -0.028102 fJ | 26.005 fJ | 2603 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 18.6 ps, 1 fF | 41.076 ps | 58.508 ps | 42.44 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 96.6 ps, 1 fF | 41.106 ps | 58.527 ps | 42.38 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 174 ps, 1 fF | 41.108 ps | 58.505 ps | 42.32 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 2507 ps | 394.79 ps | 910.56 ps | 515.8 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 1263 ps | 233.03 ps | 485.67 ps | 252.6 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | SCE against CLK setup_rising fall_constraint | 18.6 ps, 2507 ps | -39.647 ps | 184.12 ps | 223.8 ps | sign differs |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 2507 ps | -554.89 ps | -220.29 ps | 334.6 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 1263 ps | -619.96 ps | -333.57 ps | 286.4 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 1263 ps, 2507 ps | -346.18 ps | -94.837 ps | 251.3 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 2507 ps | 560.79 ps | 349.25 ps | -211.5 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | RESET_B against CLK recovery_rising rise_constraint | 2507 ps, 2507 ps | 811.67 ps | 628.72 ps | -183 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | RESET_B against CLK recovery_rising rise_constraint | 2507 ps, 1263 ps | 908.1 ps | 734.14 ps | -174 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 18.6 ps | -587.42 ps | -549.01 ps | 38.4 ps | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | RESET_B against GATE_N removal_rising rise_constraint | 2507 ps, 2507 ps | 200.71 ps | 164.38 ps | -36.33 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | SET_B against CLK removal_rising rise_constraint | 18.6 ps, 2507 ps | 509.16 ps | 475.36 ps | -33.8 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 656.5 ps | -3482 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 657.16 ps | -3481 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_dfrbp_2 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 665.72 ps | -3472 ps | shipped pessimistic |
| ss_1p08V_125C | sg13g2_dlhq_1 | GATE fall_capacitance | - | 1.5531 fF | 2.3513 fF | 51.39 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | D fall_capacitance | - | 1.8462 fF | 2.3928 fF | 29.61 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | GATE_N fall_capacitance | - | 1.8278 fF | 2.3628 fF | 29.27 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 300 fF | 0.088701 fJ | 17.774 fJ | 1769 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 64.8 fF | 0.1615 fJ | 17.705 fJ | 1754 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 39 fF | 0.1421 fJ | 17.678 fJ | 1754 % | shipped optimistic |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | leakage_power value when !Q & !SCE & CLK & D & Q_N & RESET_B & SCD & SET_B | - | 3731.1 pW | 4110.7 pW | 10.18 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 18.6 ps, 1 fF | 18.357 ps | 24.625 ps | 34.15 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 96.6 ps, 1 fF | 18.382 ps | 24.639 ps | 34.04 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | RESET_B to Q_N preset rise_transition | 174 ps, 1 fF | 18.462 ps | 24.611 ps | 33.3 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 2507 ps | 284.16 ps | 675.63 ps | 391.5 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against RESET_B non_seq_setup_rising rise_constraint | 18.6 ps, 1263 ps | 158.45 ps | 352.06 ps | 193.6 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dlhq_1 | D against GATE setup_falling rise_constraint | 18.6 ps, 2507 ps | 114.16 ps | 237.8 ps | 123.6 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 2507 ps | -271.54 ps | -81.497 ps | 190 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 2507 ps, 1263 ps | -303.56 ps | -139.03 ps | 164.5 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SCE against CLK hold_rising rise_constraint | 1263 ps, 2507 ps | -165.38 ps | -19.411 ps | 146 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 18.6 ps | 862.65 ps | 1039.4 ps | 176.8 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | SET_B against CLK recovery_rising rise_constraint | 2507 ps, 516.4 ps | 569.64 ps | 708.86 ps | 139.2 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfrbpq_1 | RESET_B against CLK recovery_rising rise_constraint | 2507 ps, 18.6 ps | 1102.8 ps | 1226.7 ps | 123.9 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 18.6 ps | -279.8 ps | -257.26 ps | 22.54 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 1263 ps | -139.71 ps | -120.07 ps | 19.64 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | RESET_B against CLK removal_rising rise_constraint | 2507 ps, 516.4 ps | -190.28 ps | -174.21 ps | 16.07 ps | shipped optimistic |
| ff_1p32V_m40C | sg13g2_sdfrbpq_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 272.69 ps | -3865 ps | shipped pessimistic |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 273.02 ps | -3865 ps | shipped pessimistic |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | CLK against CLK min_pulse_width fall_constraint | 2507 ps | 4138.2 ps | 275.25 ps | -3863 ps | shipped pessimistic |
| ff_1p32V_m40C | sg13g2_dlhq_1 | GATE fall_capacitance | - | 1.8398 fF | 2.8797 fF | 56.53 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D fall_capacitance | - | 1.998 fF | 2.7324 fF | 36.76 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | GATE_N fall_capacitance | - | 2.1413 fF | 2.9066 fF | 35.74 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 180 fF | -0.075199 fJ | 46.524 fJ | 4660 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 300 fF | 0.1784 fJ | 46.555 fJ | 4638 % | shipped optimistic |
| ff_1p32V_m40C | sg13g2_dllrq_1 | D to Q internal_power fall_power | 2507 ps, 64.8 fF | 0.0793 fJ | 46.45 fJ | 4637 % | shipped optimistic |
