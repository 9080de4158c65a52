* RESET_B to Q of sg13g2_dfrbp_2 with a load of its own on each output
* A clock edge captures D high. CLK and D then take the side state's levels, and RESET_B falls on a straight ramp
* of {ramp} s centred on {half} V. Q's fall is timed between {high} and {low} V.
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}

vdd_supply VDD 0 {vdd}
vss_supply VSS 0 0
vreset RESET_B 0 pwl({reset})
vd D 0 pwl({data})
vclk CLK 0 pwl({clock})

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 {q_load}
{q_n_load}

.tran {step} {end} 0 {max_step}
.meas tran fall_delay trig v(reset_b) val={half} fall=1 targ v(q) val={half} fall=1
.meas tran fall_transition trig v(q) val={high} fall=1 targ v(q) val={low} fall=1
.end
