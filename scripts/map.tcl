# Run by yosys -c scripts/map.tcl -- LIBERTY KIT DESIGN NETLIST, where DESIGN
# is a folder whose top module and Verilog file bear its name. LIBERTY is a
# list of libraries: the variants' library comes with the first release's,
# since it holds no inverter or buffer.
yosys -import

if {[llength $argv] != 4} {
    error "usage: yosys -c scripts/map.tcl -- LIBERTY KIT DESIGN NETLIST"
}
lassign $argv libraries kit design netlist
if {[llength $libraries] == 0} {
    error "no library to map onto"
}
set liberty_options [concat {*}[lmap library $libraries {list -liberty $library}]]
set top [file tail $design]
# The kit-neutral cells, their techmap and the ABC script lie beside the boundary logic
set cells [file join [file dirname [file dirname [file normalize [info script]]]] designs boundary]
set stem [file rootname $netlist]

# DESIGN
foreach library $libraries {
    read_liberty -lib $library
}
read_verilog [file join $cells cells.v] [file join $design $top.v]
hierarchy -check -top $top
flatten -separator _
synth -top $top

# KIT CELLS
# The kit-neutral cells become the kit's own, and ABC maps the decode. Its
# default script ends in &nf, which fails on a library without a buffer
# (the extracted hdll library), so every library gets the same area mapping.
techmap -D KIT=sky130_fd_sc_$kit -map [file join $cells techmap.v]
abc {*}$liberty_options -script [file join $cells decode.abc]
opt_clean -purge
hierarchy -check

tee -q -o $stem.stat stat {*}$liberty_options
write_verilog -noattr -noexpr $netlist
