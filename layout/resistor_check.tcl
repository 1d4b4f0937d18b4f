gds read $::env(RESISTOR_GDS)
load resistor_check

# EXTRACTION
# Extract before the DRC run, because a full DRC pass first left the
# res_xhigh_po out of the netlist.
extract all
ext2spice lvs
ext2spice -o resistor_check.spice

# DRC
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "DRC error: $why ([llength $boxes])"
}
drc count total
quit -noprompt
