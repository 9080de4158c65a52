* Latch setup of sg13g2_dlhq_1 from its settled state: D and GATE high from the operating point, then D falls MARGIN ahead of GATE; mos_ss, 1.08 V, 125 C
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.option method=gear reltol=1e-4 trtol=0.15 noinit
.param margin=MARGIN dslew=DSLEW gslew=GSLEW
.param dramp='dslew/0.6' gramp='gslew/0.6'

vdd_supply VDD 0 1.08
vss_supply VSS 0 0

* D crosses 0.54 V at 10 ns and GATE 'margin' later; 20 to 80 percent slews, so a full ramp is the slew over 0.6
vd D 0 pwl(0 1.08 '10n-dramp/2' 1.08 '10n+dramp/2' 0)
vg GATE 0 pwl(0 1.08 '10n+margin-gramp/2' 1.08 '10n+margin+gramp/2' 0)

xdut Q D GATE VDD VSS sg13g2_dlhq_1
cq Q 0 1f

.tran 1p 30n 0 20p
.meas tran q_end find v(q) at=30n
.meas tran d_to_q trig v(d) val=0.54 fall=1 targ v(q) val=0.54 fall=last
.end
