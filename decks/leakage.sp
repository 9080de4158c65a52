* leakage: {cell} written into one stored state, then held for the settled supply current
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option {options}
* The held state's currents are picoamperes near threshold, so the convergence floor on currents is cut from
* ngspice's 1 pA to 1 fA
.option abstol=1e-15
.param vdd={vdd}

* supplies
vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

* inputs; each point alters every waveform to write its state
{sources}
xdut {ports} {cell}

* loads
{loads}
.end
