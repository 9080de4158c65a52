* arc_delay: a timed edge into {cell}, every output into the same load
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}
.param vdd={vdd} ramp={ramp} cload={cload}

* supplies
vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

* inputs; the last edge of the timed pin lasts 'ramp'
{sources}
xdut {ports} {cell}

* loads
{loads}
.end
