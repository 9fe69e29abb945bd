* ${cell} ${flavour} netlist, ${kit} ${corner}, pin capacitance
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
${models}
${netlists}
.temp ${temperature}
.option ${options}

* SUPPLIES
vdd vpwr 0 ${vdd}
vss vgnd 0 0

* STIMULUS
.param ramp=1e-10 t1=2e-11 t2=2e-9 cload=1e-15 ccap=1e-15
${sources}
vdrive din 0 pwl(0 0 't1' 0 't1+ramp' ${vdd} 't2' ${vdd} 't2+ramp' 0)

* CELL ON AN IDEAL RAMP
xramp ${ramp_ports} ${subckt}
cramp ${output} 0 'cload'

* CELL DRIVEN BY INV_1 THROUGH A 0 V SOURCE, ONE COPY A PIN
${driven}

* INV_1 INTO A CAPACITOR
xreference din vgnd vgnd vpwr vpwr reference ${driver}
ccap reference 0 'ccap'

.control
${runs}
.endc
.end
