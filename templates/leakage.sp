* ${cell} ${flavour} netlist, ${kit} ${corner}, standby leakage
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
${models}
.include ${netlist}
.temp ${temperature}

* SUPPLIES, EACH PIN ITS OWN
vpwr vpwr 0 ${vdd}
vpb vpb 0 ${vdd}
vgnd vgnd 0 0
vnb vnb 0 0

* INPUTS
${sources}

xcell ${ports} ${subckt}

.control
${runs}
.endc
.end
