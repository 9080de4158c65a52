* CLK to Q of sg13g2_dfrbp_2 with a load of its own on each output
* The clock edge at 2 ns captures D high and the one at 10 ns D low. Each rising edge is a straight ramp of {ramp} s
* centred on {half} V.
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option method=gear reltol=1e-4 trtol=0.15

vdd_supply VDD 0 {vdd}
vss_supply VSS 0 0
vreset RESET_B 0 pwl(0 0 0.5n 0 0.6n {vdd})
vd D 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
vclk CLK 0 pwl({clock})

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 {q_load}
{q_n_load}

.tran 10p 16n 0 20p
.meas tran rise_delay trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1
.meas tran fall_delay trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
.end
