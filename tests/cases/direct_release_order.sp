* Direct release-order run of sg13g2_sdfbbp_1: from RESET_B and SET_B both low, SET_B rises MARGIN ahead of RESET_B, both ramps 31 ps (0.0186 ns from 20 to 80 percent), mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4 trtol=0.15 noinit
.param margin=MARGIN

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* Both asserted from the start, so Q is high. RESET_B crosses 0.6 V at 6 ns and SET_B crosses it 'margin' earlier.
vreset RESET_B 0 pwl(0 0 5.9845n 0 6.0155n 1.2)
vset SET_B 0 pwl(0 0 '6n-margin-15.5p' 0 '6n-margin+15.5p' 1.2)
vclk CLK 0 0
vd D 0 0
vscd SCD 0 0
vsce SCE 0 0

xdut Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS sg13g2_sdfbbp_1
cq Q 0 1f
cqn Q_N 0 1f

.tran 1p 10n 0 20p
.meas tran q_end find v(q) at=10n
.meas tran qn_end find v(q_n) at=10n
.meas tran set_to_q trig v(set_b) val=0.6 rise=1 targ v(q) val=0.6 fall=1
.meas tran set_to_qn trig v(set_b) val=0.6 rise=1 targ v(q_n) val=0.6 rise=1
.end
