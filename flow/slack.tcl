define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach kind {max min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $kind]]
    puts [format "slack %s %s %.4f" $corner $kind $slack]
  }
}
