* buffer_load: sg13g2_buf_1 drives node {pin} from a straight input ramp
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}
.param vdd={vdd}

* supplies
vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

* driver; each point alters the ramp of v_driver
v_driver driver_in 0 pwl({ramp})
x_driver {pin} driver_in VDD VSS sg13g2_buf_1

* load: the cell, its other inputs in the side state of its capacitance bench, or a plain capacitor
{load}
.end
