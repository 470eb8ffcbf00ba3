proc fail { message } {
  puts stderr "slack.tcl: $message"
  exit 1
}

foreach name {SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR LOG_DIR REPORTS_DIR SDC_FILE FIGURES_FILE} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    fail "$name is not set"
  }
}
set results $::env(RESULTS_DIR)
set logs $::env(LOG_DIR)

# LIBERTY CORNERS
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# ROUTED DESIGN
# The flow extracts one nominal SPEF, so both corners are annotated from it. The SDC goes in
# ahead of the SPEF because a load set after the parasitics is timed wrongly.
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}
report_parasitic_annotation -report_unannotated
if { ![check_setup -verbose] } {
  fail "check_setup found unclocked or unconstrained paths"
}

# SLACK
# Setup includes recovery and hold includes removal, both from the release of RST_N.
proc corner_slack { corner min_max } {
  report_checks -path_delay $min_max -scenes $corner -group_path_count 3 \
    -format full_clock_expanded -fields {slew cap} -digits 3
  set slack [sta::worst_slack -scene $corner -$min_max]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    fail "no constrained $min_max path at the $corner corner"
  }
  return $slack
}
set figures [dict create]
foreach corner {slow fast} {
  dict set figures setup_slack_${corner}_ns [format %.3f [corner_slack $corner max]]
  dict set figures hold_slack_${corner}_ns [format %.3f [corner_slack $corner min]]
}

# ROUTER DRC
# The last count in the router's log and the flow's metric must agree, so a log cut short or a
# metric from an older run fails.
set route_log $logs/5_2_route.log
if { ![file readable $route_log] } {
  fail "no router log $route_log"
}
set stream [open $route_log]
set text [read $stream]
close $stream
if { ![regexp {\[INFO DRT-0198\] Complete detail routing} $text] } {
  fail "detailed routing did not complete in $route_log"
}
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
if { [llength $counts] == 0 } {
  fail "no violation count in $route_log"
}
set router_drc [lindex $counts end]

package require json
set metrics_file $logs/5_2_route.json
if { ![file readable $metrics_file] } {
  fail "no router metrics $metrics_file"
}
set stream [open $metrics_file]
set metrics [json::json2dict [read $stream]]
close $stream
if { ![dict exists $metrics detailedroute__route__drc_errors] } {
  fail "no detailedroute__route__drc_errors in $metrics_file"
}
set metric_drc [dict get $metrics detailedroute__route__drc_errors]
if { $metric_drc != $router_drc } {
  fail "router log gives $router_drc violations, metrics give $metric_drc"
}

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
if { ![string is integer -strict $antenna_nets] } {
  fail "check_antennas returned '$antenna_nets'"
}
dict set figures route_violations [expr { $router_drc + $antenna_nets }]

# FIGURES
set stream [open $::env(FIGURES_FILE) w]
dict for {name value} $figures {
  puts $stream "$name = $value"
}
close $stream
