* Hold of SCE rising on sg13g2_sdfbbp_1 (D high, SCD low) after Q = 0 was written by a clock edge through SCD with SCE high; SCE rises MARGIN after CLK; mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4 trtol=0.15 noinit
.param margin=MARGIN slew=18.6p
.param ramp='slew/0.6'

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* Reset released at 1 ns; CLK captures SCD = 0 through the scan leg at 3 ns and falls at 5 ns; SCE falls at 7 ns.
* The timed CLK edge crosses 0.6 V at 9 ns and SCE rises 'margin' after it.
vreset RESET_B 0 pwl(0 0 1n 0 '1n+ramp' 1.2)
vset SET_B 0 1.2
vd D 0 1.2
vscd SCD 0 0
vclk CLK 0 pwl(0 0 3n 0 '3n+ramp' 1.2 5n 1.2 '5n+ramp' 0 '9n-ramp/2' 0 '9n+ramp/2' 1.2)
vsce SCE 0 pwl(0 1.2 7n 1.2 '7n+ramp' 0 '9n+margin-ramp/2' 0 '9n+margin+ramp/2' 1.2)

xdut Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS sg13g2_sdfbbp_1
cq Q 0 1f
cqn Q_N 0 1f

.tran 1p 14n 0 20p
.meas tran q_before find v(q) at=8.5n
.meas tran q_end find v(q) at=14n
.meas tran qn_end find v(q_n) at=14n
.meas tran q_after_min min v(q) from=9.5n to=14n
.meas tran clk_to_q trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=last
.meas tran clk_to_qn trig v(clk) val=0.6 rise=2 targ v(q_n) val=0.6 fall=last
.end
