* CLK and RESET_B to Q of sg13g2_dfrbp_2 with a load of its own on each output, one transient after another
* Each run sets the PWL of every source, the loads of Q and Q_N (0 F leaves Q_N open), its step and its stop, and
* then measures Q's edges. Straight ramps are centred on half of {vdd} V.
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}

vdd_supply VDD 0 {vdd}
vss_supply VSS 0 0
vreset RESET_B 0 pwl(0 0)
vd D 0 pwl(0 0)
vclk CLK 0 pwl(0 0)

xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 1f
cqn Q_N 0 0

.control
{runs}
.endc
.end
