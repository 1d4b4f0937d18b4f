if {![info exists ::env(NEWKEL_ODB)] || ![file isfile $::env(NEWKEL_ODB)]} {
    error "NEWKEL_ODB does not name a file"
}
read_db $::env(NEWKEL_ODB)
check_antennas -report_file $::env(NEWKEL_ANTENNAS)
