* case 1 refinement: sg13g2_dfrbp_2 setup bisection continued to 0.1 ps, mos_tt 1.2 V 25 C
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

* reference with D far ahead
alterparam cslew=1.263n
alterparam tsu=5n
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
let limit = 1.1*dq
set limit = "$&limit"
echo "REF cslew=1.263n dq=$&dq limit=$limit"

* bracket taken from the first bisection, low fails and high passes
set low = 5.46875e-12
set high = 6.25e-12
repeat 3
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam tsu = $mid
  reset
  tran 1p 13n 0 2p
  let dq = 1
  meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
  if dq <= $limit
    set high = "$mid"
  else
    set low = "$mid"
  end
  echo "STEP cslew=1.263n tsu=$mid dq=$&dq"
end
echo "SETUP cslew=1.263n fail=$low pass=$high"

* reference with D far ahead
alterparam cslew=1.8852n
alterparam tsu=5n
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
let limit = 1.1*dq
set limit = "$&limit"
echo "REF cslew=1.8852n dq=$&dq limit=$limit"

* bracket taken from the first bisection, low fails and high passes
set low = -17.9687e-12
set high = -17.1875e-12
repeat 3
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam tsu = $mid
  reset
  tran 1p 13n 0 2p
  let dq = 1
  meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
  if dq <= $limit
    set high = "$mid"
  else
    set low = "$mid"
  end
  echo "STEP cslew=1.8852n tsu=$mid dq=$&dq"
end
echo "SETUP cslew=1.8852n fail=$low pass=$high"

* reference with D far ahead
alterparam cslew=2.5074n
alterparam tsu=5n
reset
tran 1p 13n 0 2p
meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
let limit = 1.1*dq
set limit = "$&limit"
echo "REF cslew=2.5074n dq=$&dq limit=$limit"

* bracket taken from the first bisection, low fails and high passes
set low = -35.9375e-12
set high = -35.1562e-12
repeat 3
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam tsu = $mid
  reset
  tran 1p 13n 0 2p
  let dq = 1
  meas tran dq trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
  if dq <= $limit
    set high = "$mid"
  else
    set low = "$mid"
  end
  echo "STEP cslew=2.5074n tsu=$mid dq=$&dq"
end
echo "SETUP cslew=2.5074n fail=$low pass=$high"
.endc
.end
