# Run by yosys -c scripts/equiv.tcl -- LIBERTY NETLIST
yosys -import

if {[llength $argv] != 2} {
    error "usage: yosys -c scripts/equiv.tcl -- LIBERTY NETLIST"
}
lassign $argv liberty netlist
set design [file join [file dirname [file dirname [file normalize [info script]]]] designs boundary]

# REFERENCE
read_verilog [file join $design models.v] [file join $design boundary.v]
hierarchy -check -top boundary
yosys proc
flatten
opt_clean
yosys rename boundary reference
design -stash reference

# MAPPED NETLIST
# The cells take their logic from the function attributes of the library
read_liberty $liberty
read_verilog $netlist
hierarchy -check -top boundary
flatten
opt_clean
yosys rename boundary mapped
design -stash mapped

# PROOF
design -copy-from reference -as reference reference
design -copy-from mapped -as mapped mapped
miter -equiv -flatten -make_assert reference mapped miter
hierarchy -top miter
sat -verify -prove-asserts miter
