# Run by yosys -c scripts/equiv.tcl -- LIBERTY DESIGN NETLIST, where DESIGN
# is the folder and LIBERTY the list of libraries that scripts/map.tcl mapped
yosys -import

if {[llength $argv] != 3} {
    error "usage: yosys -c scripts/equiv.tcl -- LIBERTY DESIGN NETLIST"
}
lassign $argv libraries design netlist
set top [file tail $design]
set cells [file join [file dirname [file dirname [file normalize [info script]]]] designs boundary]

# REFERENCE
read_verilog [file join $cells models.v] [file join $design $top.v]
hierarchy -check -top $top
yosys proc
flatten
opt_clean
yosys rename $top reference
design -stash reference

# MAPPED NETLIST
# The cells take their logic from the function attributes of the library
foreach library $libraries {
    read_liberty $library
}
read_verilog $netlist
hierarchy -check -top $top
flatten
opt_clean
yosys rename $top mapped
design -stash mapped

# PROOF
design -copy-from reference -as reference reference
design -copy-from mapped -as mapped mapped
miter -equiv -flatten -make_assert reference mapped miter
hierarchy -top miter
sat -verify -prove-asserts miter
