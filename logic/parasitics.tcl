# ------------------------------------------------------------------------------
# parasitics.tcl    Routed decoder's SPEF at one RC corner
# ------------------------------------------------------------------------------
read_db $::env(ODB)

define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF)
puts "corner $::env(CORNER): RC rules $::env(RC_RULES)"
