# A bench around unmappable.v, whose flop no cell of the library can take; Yosys must stop it
design = "tests/cases/paths/unmappable.v"
top = "unmappable_top"
clock = "clk"
clock_slew_ps = 80
input_slew_ps = 80
sta_period_ns = 20
cycles = 3
settle_factor = 4
sdf_check = "q"

[held]
set_n = 1

[reset]
rst_n = 0

[toggle]
d = 1

[load_ff]
q = 10
