* pin_cap: constant current into {pin} of {cell}, C = I t / V between the slew thresholds
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}
.param vdd={vdd} iramp={iramp} cload={cload} ghold=1m

* supplies
vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

* inputs; v_target sets the level of the pin under test before its ramp
{sources}
xdut {ports} {cell}

* loads
{loads}
* The pin follows v(target) through 1 kohm until the ramp current turns on. The current is cut
* off smoothly near the far rail so that the node never runs away once the thresholds are passed.
v_hold hold 0 pwl({hold})
v_ramp ramp 0 pwl({ramp})
b_pin 0 {pin} i='ghold*v(hold)*(v(target)-v({pin})) + {sign}*iramp*v(ramp)*{limiter}'
.end
