* case 2 fine: sg13g2_slgcp_1 GATE fall 90 to 70 ps before CLK rise, 1 ps steps
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear

.param vdd=1.2
.param s=300p
.param tclk=2n
.param rclk={50p/0.6}
.param rgate={50p/0.6}
.param tg={tclk-s}
.param gateon=1

vdd vdd 0 {vdd}
vss vss 0 0
vsce sce 0 0
vclk clk 0 pwl(0 0 {tclk-rclk/2} 0 {tclk+rclk/2} {vdd} {tclk+2n-rclk/2} {vdd} {tclk+2n+rclk/2} 0)
vgate gate 0 pwl(0 {vdd} {tg-rgate/2} {vdd} {tg+rgate/2} {vdd*gateon} 10n {vdd*gateon})
x1 gclk clk gate sce vdd vss sg13g2_slgcp_1
cl gclk 0 10f

.control
set wr_singlescale
option numdgt=7

* reference with GATE held high
alterparam gateon=1
reset
tran 1p 5n 0 1p
meas tran dref trig v(clk) val=0.6 rise=1 targ v(gclk) val=0.6 rise=1
meas tran wref trig v(gclk) val=0.6 rise=1 targ v(gclk) val=0.6 fall=1
meas tran pref max v(gclk) from=1.9n to=4.5n
echo "REF dref=$&dref wref=$&wref pref=$&pref"

alterparam gateon=0
foreach sv 90p 89p 88p 87p 86p 85p 84p 83p 82p 81p 80p 79p 78p 77p 76p 75p 74p 73p 72p 71p 70p 
  alterparam s = $sv
  reset
  tran 1p 5n 0 1p
  meas tran d trig v(clk) val=0.6 rise=1 targ v(gclk) val=0.6 rise=1
  meas tran w trig v(gclk) val=0.6 rise=1 targ v(gclk) val=0.6 fall=1
  meas tran pk max v(gclk) from=1.9n to=4.5n
  echo "ROW s=$sv d=$&d w=$&w pk=$&pk"
end
.endc
.end
