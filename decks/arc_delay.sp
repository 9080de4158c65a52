* arc_delay: a timed edge into {cell}, each output into its own load
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}
.param vdd={vdd}

* supplies
vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

* inputs; each point alters the waveform of {timed}, whose last edge is the timed one
{sources}
xdut {ports} {cell}

* loads; each point alters them
{loads}
* the state a snapshot of the set-up leaves, held while the operating point is found, or nothing for the
* set-up run itself and for a whole-sequence run
{state}
.end
