* Direct CLK to Q rise energy of sg13g2_dfrbp_2 at one index point: slew 0.174 ns, load 39 fF, mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4 trtol=0.15 noinit

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* Reset until 2 ns with D high, then one clock edge lasting 0.29 ns, so it takes 0.174 ns from 20 to 80 percent.
* The edge starts at 12.062 ns and the run stops at 15.22 ns, as in the product's delay bench with a 200 ps time
* unit. There the edge follows two set-up steps of 6.031 ns, and the run stops 2.868 ns after the ramp ends (12 time
* units of settling plus 0.468 ns for the 39 fF load).
vreset RESET_B 0 pwl(0 0 2n 0 2.02n 1.2)
vd D 0 1.2
vclk CLK 0 pwl(0 0 12.062n 0 12.352n 1.2)

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 39f
cqn Q_N 0 39f

.tran 1p 15.22n 0 5p
* a source's current is negative while it delivers charge
.meas tran charge integ i(vdd_supply) from=12.062n to=15.22n
.end
