# ----------------------------------------------------------------------------
# report.tcl : routed slack and violations at one corner
# ----------------------------------------------------------------------------
foreach name {FLOW_RESULTS FLOW_REPORTS FLOW_CORNER FLOW_LIB FLOW_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner  $::env(FLOW_CORNER)

# ------------------------------------------------------------ routed design
read_db      $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# The SDC sets the same derates. They are set again here so that the
# figures never depend on an edit of the constraints.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set ::sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------ paths
# An unclocked register or an unconstrained port would drop its paths from
# the figures, so check_setup must stay silent.
set check $reports/signoff_check_$corner.rpt
check_setup -verbose > $check
if {[file size $check] > 0} {
    error "check_setup found untimed parts at $corner, see $check"
}

set log $reports/signoff_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock -digits 3 >  $log
report_checks -path_delay min -group_path_count 5 -format full_clock -digits 3 >> $log

# An empty path set gives an infinite slack, which must never pass.
foreach {key sense} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $sense]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $key path was timed at $corner"
    }
    puts [format "FLOW %s %s %.4f" $key $corner $slack]
}

# ------------------------------------------------------------ antennas
if {$corner eq "slow"} {
    set antennas [check_antennas -report_file $reports/signoff_antennas.rpt]
    if {![string is integer -strict $antennas]} {
        error "check_antennas returned '$antennas'"
    }
    puts "FLOW antennas all $antennas"
    puts "FLOW registers all [llength [all_registers]]"
}
