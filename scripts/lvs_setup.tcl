# Netgen setup: the kit's own, with the extracted parasitic capacitors left out
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
ignore class c
