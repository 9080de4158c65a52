* Direct run of sg13g2_sdfbbp_1 with RESET_B and SET_B both low, mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4 trtol=0.15 noinit

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* Reset alone first, then a clock edge that would capture D = 1, then SET_B joins RESET_B at 6 ns and both stay
* low. Q and Q_N are read at 10 ns and at 20 ns.
vreset RESET_B 0 0
vset SET_B 0 pwl(0 1.2 6n 1.2 6.05n 0)
vd D 0 1.2
vclk CLK 0 pwl(0 0 3n 0 3.05n 1.2)
vscd SCD 0 0
vsce SCE 0 0

xdut Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS sg13g2_sdfbbp_1
cq Q 0 1f
cqn Q_N 0 1f

.tran 1p 20n 0 20p
.meas tran q_before find v(Q) at=5.9n
.meas tran qn_before find v(Q_N) at=5.9n
.meas tran q_both find v(Q) at=10n
.meas tran qn_both find v(Q_N) at=10n
.meas tran q_end find v(Q) at=20n
.meas tran qn_end find v(Q_N) at=20n
.end
