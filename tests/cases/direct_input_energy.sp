* Direct CLK rise and fall energy of sg13g2_dfrbp_2 with D and Q high: slew 18.6 ps, load 1 fF, mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4 trtol=0.15 noinit

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* Reset until 2 ns with D high, and a clock pulse from 5 ns to 8 ns writes Q = 1.
* The timed CLK edges last 31 ps each, so 18.6 ps from 20 to 80 percent, which is also the product's set-up ramp.
* The product's input bench with a 200 ps time unit and 2.443 ns set-up steps starts the rise at 12.215 ns after
* five steps and stops it 2.412 ns after the ramp ends, at 14.658 ns. Its fall run has the same rise as a set-up
* step and starts the fall at 14.658 ns, six steps in, and stops at 17.101 ns. Both edges fit in one run.
vreset RESET_B 0 pwl(0 0 2n 0 2.02n 1.2)
vd D 0 1.2
vclk CLK 0 pwl(0 0 5n 0 5.031n 1.2 8n 1.2 8.031n 0 12.215n 0 12.246n 1.2 14.658n 1.2 14.689n 0)

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 1f
cqn Q_N 0 1f

.tran 1p 17.101n 0 5p
* a source's current is negative while it delivers charge
.meas tran rise_charge integ i(vdd_supply) from=12.215n to=14.658n
.meas tran fall_charge integ i(vdd_supply) from=14.658n to=17.101n
.meas tran q_lowest min v(q) from=12.215n to=17.101n
.meas tran q_n_highest max v(q_n) from=12.215n to=17.101n
.end
