* CLK to Q of sg13g2_dfrbp_2 with a load of its own on each output
* The first rising clock edge captures D high and the second D low. Each is a straight ramp of {ramp} s centred on
* {half} V. Q's transitions are timed between {low} and {high} V.
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}

vdd_supply VDD 0 {vdd}
vss_supply VSS 0 0
vreset RESET_B 0 pwl(0 0 0.475n 0 0.525n {vdd})
vd D 0 pwl({data})
vclk CLK 0 pwl({clock})

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 {q_load}
{q_n_load}

.tran {step} {end} 0 {max_step}
.meas tran rise_delay trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1
.meas tran fall_delay trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
.meas tran rise_transition trig v(q) val={low} rise=1 targ v(q) val={high} rise=1
.meas tran fall_transition trig v(q) val={high} fall=1 targ v(q) val={low} fall=1
.end
