read_liberty $::env(FINTANK_LIB)
read_db $::env(FINTANK_ODB)
read_sdc $::env(FINTANK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINTANK_SPEF)

# WORST SLACK
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"

# CROSSINGS
# one line for each start, end and check, with its worst slack
foreach {launch capture} {REF DIV DIV REF} {
  set worst [dict create]
  set ends [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
    -path_delay min_max -group_path_count 100000 -endpoint_path_count 100000]
  foreach end $ends {
    set kind [expr {[$end is_path_delay] ? "bounded" : "timed"}]
    set key [list [$end min_max] $kind [get_full_name [get_property $end startpoint]] \
      [get_full_name [get_property $end endpoint]]]
    set slack [get_property $end slack]
    if { ![dict exists $worst $key] || $slack < [dict get $worst $key] } {
      dict set worst $key $slack
    }
  }
  dict for {key slack} $worst {
    puts [format "crossing %s %s %s %.4f" $launch $capture $key $slack]
  }
}
