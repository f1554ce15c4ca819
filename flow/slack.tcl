# Worst setup and hold slack of the routed xo_qualifier with one corner's Liberty
# Environment: SLACK_CORNER (slow or fast), SLACK_LIB_FILES, SLACK_RESULTS (the flow's results folder)
read_liberty {*}$::env(SLACK_LIB_FILES)
read_db $::env(SLACK_RESULTS)/6_final.odb
read_sdc [file dirname [file normalize [info script]]]/constraint.sdc
read_spef $::env(SLACK_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Every endpoint constrained and every register clocked, or the slack leaves paths out.
# check_setup returns 1 when it finds nothing.
if { ![check_setup -verbose] } {
  error "check_setup found unconstrained or unclocked timing"
}

# worst slacks, 5% derate from the SDC
foreach {check sense} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $sense]]
  if { abs($slack) > 1e6 } {
    error "no timed $check path at the $::env(SLACK_CORNER) corner"
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $::env(SLACK_CORNER) $slack]
}
