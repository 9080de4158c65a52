* case 1 step check: sg13g2_dfrbp_2 bracket points rerun with 0.5 ps max step, mos_tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param vdd=1.2
.param tclk=8n
.param tsu=5n
.param dslew=0.0186n
.param cslew=1.263n
.param dramp={dslew/0.6}
.param cramp={cslew/0.6}

vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 pwl(0 0 0.5n 0 {0.5n+dramp} {vdd})
vd d 0 pwl(0 0 {tclk-tsu-dramp/2} 0 {tclk-tsu+dramp/2} {vdd})
vclk clk 0 pwl(0 0 {tclk-cramp/2} 0 {tclk+cramp/2} {vdd})
x1 q qn clk d rst vdd vss sg13g2_dfrbp_2
cq q 0 10f
cqn qn 0 10f

.control
option numdgt=7
alterparam cslew=1.263n
alterparam tsu=5n
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=5n dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=5.66406e-12
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=5.66406e-12 dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=5.76172e-12
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=5.76172e-12 dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=5n
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=5n dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-17.4805e-12
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-17.4805e-12 dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-17.3828e-12
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-17.3828e-12 dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=5n
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=5n dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-35.9375e-12
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-35.9375e-12 dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-35.8398e-12
reset
tran 0.5p 13n 0 0.5p
let dq = 1
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-35.8398e-12 dq=$&dq"
.endc
.end
