* ${kit} ${corner} ${chain}
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

* SUPPLIES
vdd vpwr 0 ${vdd}
vss vgnd 0 0

* STIMULUS
.param ramp=${ramp} t1=${t1} t2=${t2} gain=${gain}
vin s0 0 pwl(0 0 't1' 0 't1+ramp' ${vdd} 't2' ${vdd} 't2+ramp' 0)

* CHAIN
${instances}
.end
