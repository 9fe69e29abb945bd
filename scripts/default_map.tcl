# Run by yosys -c scripts/default_map.tcl -- LIBERTY DESIGN TOP NETLIST
yosys -import

if {[llength $argv] != 4} {
    error "usage: yosys -c scripts/default_map.tcl -- LIBERTY DESIGN TOP NETLIST"
}
lassign $argv liberty design top netlist

# DESIGN
read_liberty -lib $liberty
read_verilog $design
synth -top $top

# LIBRARY CELLS
# ABC runs its own default script, as an integrator's flow does
abc -liberty $liberty
opt_clean

write_verilog -noattr -noexpr $netlist
