# The values of commit 223ff34's libraries at tt_1p20V_25C, measured with the slow constant-current ramp, in fF
[sg13g2_dfrbp_2.CLK]
rise_ff = 4.46596
fall_ff = 4.46413

[sg13g2_dlhq_1.D]
rise_ff = 3.33326
fall_ff = 3.33128
