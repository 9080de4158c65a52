* constraint: {pin} against {related_pin} of {cell}, the two timed edges a margin apart
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}
.param vdd={vdd}

* supplies
vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

* inputs; each point alters the waveforms of {pin} and {related_pin}, whose last edges are the timed pair
{sources}
xdut {ports} {cell}

* loads
{loads}
* the state a snapshot of the set-up leaves, held while the operating point is found, or nothing for the
* set-up run itself and for a whole-sequence run
{state}
.end
