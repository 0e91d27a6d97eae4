# -----------------------------------------------------------------------------
# corner_sta.tcl : worst slack of the routed logic at one corner
# -----------------------------------------------------------------------------
set results $::env(GLOSTROBE_RESULTS)

foreach library $::env(GLOSTROBE_LIBS) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_cmd_units -time ns

puts "corner $::env(GLOSTROBE_CORNER)"
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
