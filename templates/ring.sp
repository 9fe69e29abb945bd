* ${kit} ${corner} ring oscillator, ${stages} inv_1 stages at fanout 1
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

* SUPPLIES
vdd vpwr 0 ${vdd}
vss vgnd 0 0

* RING
${ring}
.ic ${start}

.control
tran ${step} ${stop} 0 ${step}
rusage trantime tranpoints rejected
${measures}
.endc
.end
