foreach name {NEWKEL_LIBERTY NEWKEL_ODB NEWKEL_SPEF} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        error "$name does not name a file"
    }
}
if {![info exists ::env(NEWKEL_PERIOD)] || ![string is double -strict $::env(NEWKEL_PERIOD)]} {
    error "NEWKEL_PERIOD does not give the clock period in ns"
}

read_liberty $::env(NEWKEL_LIBERTY)
read_db $::env(NEWKEL_ODB)
read_spef $::env(NEWKEL_SPEF)

# The block's own 32.768 kHz clock, not the SDC's 100 ns timing clock,
# through the built tree.
create_clock -name clk -period $::env(NEWKEL_PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]

# Inputs still, as between readings
set_power_activity -input -activity 0

report_power
