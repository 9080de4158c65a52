* pulse_width: a pulse of set width on {pin} of {cell}
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}
.param vdd={vdd}

* supplies
vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

* inputs; each point alters the waveform of {pin}, whose last two edges are the pulse
{sources}
xdut {ports} {cell}

* loads
{loads}
* the state a snapshot of the set-up leaves, held while the operating point is found, or nothing for the
* set-up run itself and for a whole-sequence run
{state}
.end
