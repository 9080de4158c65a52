* case 2: sg13g2_slgcp_1 GATE fall near CLK rise, mos_tt 1.2 V 25 C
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
foreach sv 300p 290p 280p 270p 260p 250p 240p 230p 220p 210p 200p 190p 180p 170p 160p 150p 140p 130p 120p 110p 100p 90p 80p 70p 60p 50p 40p 30p 20p 10p 0p -10p -20p -30p -40p -50p -60p -70p -80p -90p -100p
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
