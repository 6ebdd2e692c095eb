# report.tcl: sign-off-style timing, antenna and power reports of the routed controller, one
# openroad session per corner (flow/run.py runs it three times):
#   openroad -no_init -exit flow/report.tcl
# with, in the environment,
#   EMILC_CORNER   slow, fast or typ (typ: cells, area and power only)
#   EMILC_LIB      that corner's sg13g2_stdcell Liberty, loaded alone
#   EMILC_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   EMILC_SDC      flow/constraint.sdc, with its 5 % early and late derate
#   EMILC_SDC_OUT  where the constraints as the timer holds them are written back (write_sdc),
#                  from which the derate is read back
# Each report sits between `=== emilc begin NAME` and `=== emilc end NAME` lines, which
# meas/flow_reports.py reads. Any error stops the session with a non-zero exit.

foreach name {EMILC_CORNER EMILC_LIB EMILC_RESULTS EMILC_SDC EMILC_SDC_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "report.tcl: $name is not set" }
}
set corner $::env(EMILC_CORNER)
set results $::env(EMILC_RESULTS)
foreach file [list $::env(EMILC_LIB) $results/6_final.odb $results/6_final.spef $::env(EMILC_SDC)] {
  if {![file readable $file]} { error "report.tcl: cannot read $file" }
}

proc section {name body} {
  puts "=== emilc begin $name"
  uplevel 1 $body
  puts "=== emilc end $name"
}

read_liberty $::env(EMILC_LIB)
read_db $results/6_final.odb
# The tree is built: the SDC propagates the clocks and counts port budgets from the mean arrival.
set ::clock_tree_built 1
source $::env(EMILC_SDC)
# The flow's extraction (OpenRCX, the platform's rules) of the final layout, read after the SDC's
# loads (a load set later is timed wrongly until the SPEF is read again).
read_spef $results/6_final.spef
# Recovery and removal checks on the asynchronous reset pins (OpenSTA's default, set explicitly).
set ::sta_recovery_removal_checks_enabled 1

write_sdc $::env(EMILC_SDC_OUT)
section constraints { puts "corner $corner lib [file tail $::env(EMILC_LIB)]" }

if {$corner ne "typ"} {
  # Worst slack over every max check (setup, recovery, max delay) and every min check (hold,
  # removal), then the worst path of each path group as end points, so that the parser takes the
  # worst of all of them and each group's own: the clocks clk, ckm and ckr (the logic),
  # asynchronous (recovery, removal), sync_pairs and gray_bus (the SDC's max-delay bounds).
  section setup {
    report_worst_slack -max -digits 4
    report_checks -path_delay max -group_path_count 1 -format end -digits 4
  }
  section hold {
    report_worst_slack -min -digits 4
    report_checks -path_delay min -group_path_count 1 -format end -digits 4
  }
  # The synchronised resets' recovery and removal checks, worst path of each, in full.
  section recovery {
    report_checks -path_delay max -path_group asynchronous -digits 4 -fields {slew cap fanout}
  }
  section removal {
    report_checks -path_delay min -path_group asynchronous -digits 4 -fields {slew cap fanout}
  }
  # Unclocked or unconstrained end points, loops, clocks on one pin: one `Warning: There are N
  # ...` line for each kind found, each followed by its N pins (-verbose), then the line
  # `check_setup done`, so that a clean report (no warning) is told from a report cut off.
  section check_setup {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
    puts "check_setup done"
  }
  # Liberty's slew, capacitance and fanout limits (fanout 8, so the synchronised reset's buffer
  # tree shows here when it is missing): the violators' tables, then the timer's own count of
  # each kind (`violation_count KIND N`), which must agree with the tables' rows.
  section electrical {
    report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
    puts "violation_count max_slew [sta::max_slew_violation_count]"
    puts "violation_count max_capacitance [sta::max_capacitance_violation_count]"
    puts "violation_count max_fanout [sta::max_fanout_violation_count]"
  }
  if {$corner eq "slow"} {
    section antenna { check_antennas -verbose }
  }
} else {
  section area { report_design_area }
  section cells { report_cell_usage }
  # Power at typical (1.20 V, 25 C): the SDC's clocks (clk 100 MHz, ckm and ckr at 143 MHz), every
  # input toggling with an activity of 0.1 per clock period of clk, and the activity propagated
  # through the logic from there.
  set_power_activity -input -activity 0.1
  section power { report_power -digits 6 }
}
