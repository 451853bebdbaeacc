read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

proc figure { name value } {
  puts "flow_sta $name [format %.5f $value]"
}

# TIMING
if { $::env(FLOW_MODE) == "timing" } {
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  figure setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
  figure hold [sta::time_sta_ui [sta::worst_slack_cmd min]]

  set samplers [get_ports {qa[*] qb[*]}]
  report_checks -from $samplers -path_delay max -format full_clock_expanded -digits 3
  report_checks -from $samplers -path_delay min -format full_clock_expanded -digits 3
  figure sampler_setup [get_property [find_timing_paths -from $samplers -path_delay max] slack]
  figure sampler_hold [get_property [find_timing_paths -from $samplers -path_delay min] slack]

  # The gated control flops also see the enable latch's output, a data arrival, so the
  # insertion delay comes from the clock network's own latency report.
  sta::redirect_string_begin
  report_clock_latency -digits 4
  set latency [sta::redirect_string_end]
  puts $latency
  if { [regexp {rise -> rise.*?\n\s*([-0-9.]+)\s+([-0-9.]+) latency} $latency -> earliest latest] } {
    figure insertion_min $earliest
    figure insertion_max $latest
  }
  figure rule_violations [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                                 + [sta::max_fanout_violation_count] }]
}

# POWER
# With a VCD every pin takes its activity from the replay. Without one the sampler
# outputs get the activity of a ring near its typical 0 V frequency, and EN and RST_N
# hold high as they do during conversion.
if { $::env(FLOW_MODE) == "power" } {
  if { $::env(FLOW_VCD) != "" } {
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    report_activity_annotation
  } else {
    set_power_activity -input -activity $::env(FLOW_ACTIVITY)
    set_power_activity -input_ports [get_ports {en rst_n}] -activity 0 -duty 1
  }
  report_power
  figure power_mw [expr { 1e3 * [lindex [sta::design_power [sta::cmd_scene]] 3] }]
}
