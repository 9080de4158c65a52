* case 1 sweep: sg13g2_dfrbp_2 setup of rising D to CLK rising, mos_tt 1.2 V 25 C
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
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=5n dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=600p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=600p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=550p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=550p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=500p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=500p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=450p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=450p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=400p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=400p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=350p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=350p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=300p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=300p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=250p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=250p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=200p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=200p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=150p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=150p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=100p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=100p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=50p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=50p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=0p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=0p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-50p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-50p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-100p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-100p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-150p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-150p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-200p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-200p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-250p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-250p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-300p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-300p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-350p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-350p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-400p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-400p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-450p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-450p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-500p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-500p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-550p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-550p dq=$&dq"
alterparam cslew=1.263n
alterparam tsu=-600p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.263n tsu=-600p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=5n
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=5n dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=600p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=600p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=550p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=550p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=500p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=500p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=450p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=450p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=400p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=400p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=350p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=350p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=300p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=300p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=250p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=250p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=200p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=200p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=150p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=150p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=100p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=100p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=50p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=50p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=0p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=0p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-50p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-50p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-100p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-100p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-150p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-150p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-200p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-200p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-250p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-250p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-300p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-300p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-350p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-350p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-400p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-400p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-450p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-450p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-500p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-500p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-550p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-550p dq=$&dq"
alterparam cslew=1.8852n
alterparam tsu=-600p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=1.8852n tsu=-600p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=5n
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=5n dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=600p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=600p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=550p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=550p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=500p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=500p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=450p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=450p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=400p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=400p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=350p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=350p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=300p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=300p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=250p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=250p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=200p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=200p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=150p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=150p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=100p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=100p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=50p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=50p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=0p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=0p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-50p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-50p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-100p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-100p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-150p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-150p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-200p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-200p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-250p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-250p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-300p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-300p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-350p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-350p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-400p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-400p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-450p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-450p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-500p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-500p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-550p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-550p dq=$&dq"
alterparam cslew=2.5074n
alterparam tsu=-600p
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "ROW cslew=2.5074n tsu=-600p dq=$&dq"
.endc
.end
