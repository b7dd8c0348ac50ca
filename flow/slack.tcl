# LOAD
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# SLACK
foreach corner {slow fast} {
  puts "setup $corner [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] max] 4]"
  puts "hold $corner [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] min] 4]"
}
