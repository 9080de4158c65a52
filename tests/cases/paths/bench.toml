# Stimulus and loads of the timed-path testbench (paths.v), for OpenSTA and ngspice alike
design = "tests/cases/paths/paths.v"
top = "paths_top"
clock = "clk"
clock_slew_ps = 80       # 20 to 80 percent, over the library's slew derate, as set_input_transition states it
input_slew_ps = 80
sta_period_ns = 20       # long enough that no check binds; ngspice takes its own period from the paths
cycles = 6               # the deepest end toggles at the fourth edge; the first cycle is not compared
settle_factor = 4        # ngspice's half period is this many times the longest path delay
sdf_check = "q_open"     # CLK to Q of its driver (Q_N open) against the library table at the port slew and load

# held for the whole run, and given to OpenSTA as case analysis
[held]
en = 1
scan_en = 0
scan_in = 0
set_n = 1

# low at the start, released once half a period before the first clock edge
[reset]
rst_n = 0

# toggles midway through every low phase of the clock, starting high
[toggle]
d = 1

[load_ff]
q_open = 47
q_both = 47
qn_both = 47
latch_q = 10
scan_q = 10
lockup_q = 10
"gated_q[0]" = 10
"gated_q[1]" = 10
