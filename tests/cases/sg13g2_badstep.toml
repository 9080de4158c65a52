# Test input: a sequence step that does not read PIN=0 or PIN=1
name = "sg13g2_badstep"
inputs = ["D", "GATE"]
outputs = ["Q"]

[pin.Q]
function = "IQ"

[group]
kind = "latch"
variables = ["IQ", "IQN"]
enable = "GATE"
data_in = "D"

[[arc]]
related_pin = "D"
timing_type = "combinational"
sense = { Q = "positive_unate" }

[[arc.sequence]]
start = { D = 1, GATE = 1 }
steps = ["D=0", "D=high"]
expect = { Q = "rise" }
