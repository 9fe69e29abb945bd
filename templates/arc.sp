* ${cell} ${flavour} netlist, ${kit} ${corner}, every arc and side state
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

* SUPPLIES
vdd vpwr 0 ${vdd}
vss vgnd 0 0

* STIMULUS
.param ramp=1e-10 t1=2e-11 cload=1e-15
${sources}

* CELL
xcell ${ports} ${subckt}
cload ${output} 0 'cload'

.control
${runs}
.endc
.end
