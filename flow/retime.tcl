# Re-timing of the routed logic at one library corner
foreach name {RETIME_CORNER RETIME_LIB RETIME_ODB RETIME_SDC RETIME_RULES RETIME_RC_SCALE RETIME_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
puts "retime: corner $::env(RETIME_CORNER)"

# Read the corner's Liberty and the routed database
read_liberty $::env(RETIME_LIB)
read_db $::env(RETIME_ODB)

# Extract the routed wires, scaled to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RETIME_RULES)
set scale $::env(RETIME_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(RETIME_SPEF)

# Time with the clock tree as built
read_sdc $::env(RETIME_SDC)
read_spef $::env(RETIME_SPEF)
set_propagated_clock [all_clocks]

puts "retime: constraints"
check_setup -verbose
puts "retime: slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
puts "retime: worst setup path"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "retime: worst hold path"
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "retime: electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "retime: done"
exit
