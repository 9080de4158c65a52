* paths: the mapped timed-path design, every cell from the kit's netlist, no wires
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}

* supplies
vdd_supply VDD 0 {vdd}
vss_supply VSS 0 0

* inputs: the clock, the reset, the toggled input and the held ones
{sources}
* cells
{instances}
* output loads
{loads}
.end
