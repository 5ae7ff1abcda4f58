read_liberty $::env(FINTANK_LIB)
read_db $::env(FINTANK_ODB)
read_sdc $::env(FINTANK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINTANK_SPEF)

# WORST SLACK
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"

# WORST SLACK IN EACH CLOCK DOMAIN
foreach clock [all_clocks] {
  set name [get_property $clock name]
  foreach {check label} {max setup_ns min hold_ns} {
    set worst ""
    foreach end [find_timing_paths -from $clock -to $clock -path_delay $check \
      -group_path_count 100000 -endpoint_path_count 1] {
      set slack [get_property $end slack]
      if { $worst == "" || $slack < $worst } {
        set worst $slack
      }
    }
    puts [format "domain %s %s = %s" $name $label [expr {$worst == "" ? "none" : [format %.4f $worst]}]]
  }
}

# CROSSINGS
# one line for each start, end and check, with its worst slack
proc list_crossings {launch capture from to} {
  set worst [dict create]
  set ends [find_timing_paths -from $from -to $to \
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

# DIV and its generated DIV4 are both asynchronous to REF
foreach clock [all_clocks] {
  set name [get_property $clock name]
  if { $name != "REF" } {
    list_crossings REF $name [get_clocks REF] $clock
    list_crossings $name REF $clock [get_clocks REF]
  }
}

# START and TARGET are driven from outside the REF domain, although their input delays name REF
list_crossings port REF [get_ports {START TARGET[*]}] [get_clocks REF]
