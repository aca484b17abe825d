# Worst slack of the final layout at one corner

foreach name {CORNER LIBERTY FINAL_ODB FINAL_SPEF TIMING_SDC REPORT_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "report.tcl: $name is not set"
        exit 1
    }
}
set corner $::env(CORNER)

# Load the layout with one corner
read_liberty $::env(LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# Write the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3 \
    > $::env(REPORT_DIR)/${corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 \
    > $::env(REPORT_DIR)/${corner}_hold.rpt
check_setup -verbose > $::env(REPORT_DIR)/${corner}_check_setup.rpt

# Print the corner's figures
# The timer returns seconds, and a slack without a constrained path comes back
# as a huge number, which must not pass.
foreach {figure side} {setup_slack_ns max hold_slack_ns min} {
    set slack [expr {[sta::worst_slack_cmd $side] * 1e9}]
    if {abs($slack) > 1e6} {
        puts stderr "report.tcl: no constrained $side path at the $corner corner"
        exit 1
    }
    puts [format "corner %s %s %.3f" $corner $figure $slack]
}

# Check antennas once, on the slow session
if {$corner eq "slow"} {
    set antenna_nets [check_antennas -report_file $::env(REPORT_DIR)/antennas.rpt]
    puts "antenna_nets $antenna_nets"
}
