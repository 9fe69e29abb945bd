# Run by yosys -c scripts/map.tcl -- LIBERTY KIT NETLIST
yosys -import

if {[llength $argv] != 3} {
    error "usage: yosys -c scripts/map.tcl -- LIBERTY KIT NETLIST"
}
lassign $argv liberty kit netlist
set design [file join [file dirname [file dirname [file normalize [info script]]]] designs boundary]
set stem [file rootname $netlist]

# DESIGN
read_liberty -lib $liberty
read_verilog [file join $design cells.v] [file join $design boundary.v]
hierarchy -check -top boundary
flatten -separator _
synth -top boundary

# KIT CELLS
# The kit-neutral cells become the kit's own, and ABC maps the decode. Its
# default script ends in &nf, which fails on a library without a buffer
# (the extracted hdll library), so every library gets the same area mapping.
techmap -D KIT=sky130_fd_sc_$kit -map [file join $design techmap.v]
abc -liberty $liberty -script [file join $design decode.abc]
opt_clean -purge
hierarchy -check

tee -q -o $stem.stat stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
