* case 3: sg13g2_dfrbp_2 CLK-to-Q at 0.30 V, mos_tt 27 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

.param vdd=0.4
.param unit=10u
.param ramp=1n

vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 pwl(0 0 {unit} 0 {unit+ramp} {vdd})
vd d 0 pwl(0 0 {2*unit} 0 {2*unit+ramp} {vdd})
vclk clk 0 pwl(0 0 {4*unit} 0 {4*unit+ramp} {vdd})
x1 q qn clk d rst vdd vss sg13g2_dfrbp_2
cq q 0 10f
cqn qn 0 10f

.control
option numdgt=7

alterparam vdd=0.3
alterparam unit=10u
reset
tran 7e-09 0.00014 0 2.8e-08
meas tran dq trig v(clk) val=0.15 rise=1 targ v(q) val=0.15 rise=1
meas tran dqn trig v(clk) val=0.15 rise=1 targ v(qn) val=0.15 fall=1
meas tran qbefore find v(q) at=3.9e-05
meas tran qend find v(q) at=0.00014
echo "ROW temp=27 vdd=0.3 unit=10u dq=$&dq dqn=$&dqn qbefore=$&qbefore qend=$&qend"
.endc
.end
