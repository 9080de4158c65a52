* Charge into D of sg13g2_dfrbp_2 under a voltage ramp, mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-5 trtol=0.15 noinit

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* Out of reset at 0.2 ns with CLK low and the flop holding 0, then D ramps from 0 to 1.2 V in
* 66.667 ps from 1 ns, passing 20 percent at 1.013333 ns and 80 percent at 1.053333 ns: 40 ps
* between the slew thresholds, the stated slew of tt_1p20V_25C.
vreset RESET_B 0 pwl(0 0 0.2n 0 0.22n 1.2)
vclk CLK 0 0
vd D 0 pwl(0 0 1n 0 1.0666667n 1.2)

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 1f
cqn Q_N 0 1f

.tran 0.1p 1.5n 0 1p
* a source's current is negative while it delivers charge
.meas tran charge integ i(vd) from=1.0133333n to=1.0533333n
.meas tran cap_d param='-charge/0.72'
.end
