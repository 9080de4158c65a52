# A bench around negedge.v, whose falling-edge flop needs a gate that the library lacks; Yosys must stop it
design = "tests/cases/paths/negedge.v"
top = "negedge_top"
clock = "clk"
clock_slew_ps = 80
input_slew_ps = 80
sta_period_ns = 20
cycles = 3
settle_factor = 4
sdf_check = "q"

[reset]
rst_n = 0

[toggle]
d = 1

[load_ff]
q = 10
