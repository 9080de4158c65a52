* Direct high pulse of CLK into sg13g2_slgcp_1 enabled by GATE: the pulse is MARGIN wide between its 0.6 V crossings, both ramps 31 ps (0.0186 ns from 20 to 80 percent), mos_tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4 trtol=0.15 noinit
.param margin=MARGIN

vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* GATE high from the start, so the latch holds 1 before CLK rises. CLK crosses 0.6 V rising at 6 ns and falling
* 'margin' later.
vgate GATE 0 1.2
vsce SCE 0 0
vclk CLK 0 pwl(0 0 5.9845n 0 6.0155n 1.2 '6n+margin-15.5p' 1.2 '6n+margin+15.5p' 0)

xdut GCLK CLK GATE SCE VDD VSS sg13g2_slgcp_1
cg GCLK 0 1f

.tran 1p 10n 0 20p
.meas tran gclk_peak max v(gclk) from=5.9n to=10n
.meas tran gclk_end find v(gclk) at=10n
.meas tran clk_to_gclk trig v(clk) val=0.6 rise=1 targ v(gclk) val=0.6 rise=1
.end
