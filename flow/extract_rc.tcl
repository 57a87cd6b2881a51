# OpenRCX on the finished sel_weave block at one RC corner: the parasitics of 6_final.odb
# with that corner's rules, written as SPEF.  Environment: SW_ODB, SW_RC_CORNER (name),
# SW_RC_RULES (OpenRCX rules file), SW_SPEF (output).
read_db $::env(SW_ODB)
define_process_corner -ext_model_index 0 $::env(SW_RC_CORNER)
extract_parasitics -ext_model_file $::env(SW_RC_RULES)
write_spef $::env(SW_SPEF)
puts "SW_RCX $::env(SW_RC_CORNER) $::env(SW_RC_RULES) $::env(SW_SPEF)"
