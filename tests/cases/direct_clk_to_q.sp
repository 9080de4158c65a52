* Direct CLK to Q of sg13g2_dfrbp_2 at one index point: slew 0.174 ns, load 39 fF, mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-5 trtol=0.15 noinit

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* Reset until 2 ns with D high, then one clock edge at 6 ns. The ramp lasts 0.29 ns, so it takes
* 0.174 ns from 20 to 80 percent.
vreset RESET_B 0 pwl(0 0 2n 0 2.02n 1.2)
vd D 0 1.2
vclk CLK 0 pwl(0 0 6n 0 6.29n 1.2)

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 39f
cqn Q_N 0 39f

.tran 1p 12n 0 5p
.meas tran tclk when v(clk)=0.6 rise=1
.meas tran tq when v(q)=0.6 rise=1
.meas tran clk_to_q param='tq-tclk'
.end
