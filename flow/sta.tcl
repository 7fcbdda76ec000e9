# Worst setup and hold slack of the routed design at one Liberty corner
foreach name {LIBERTY ODB SPEF SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "sta: $name is not set or not readable"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
