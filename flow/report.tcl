set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)
set sdc $::env(FLOW_SDC)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc section { name } {
  set out [open $::report a]
  puts $out "== $name"
  close $out
}

# libraries and design
define_corners slow fast typical
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
close [open $report w]

# constraints
section checks
check_setup -verbose >> $report

# slack
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    section "$check $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

# area
section area
sta::with_output_to_variable area { report_design_area }
set out [open $report a]
puts -nonewline $out $area
close $out

# idle power with rx_on and gain_code low and rst_n high, so only the clock toggles
section "power typical"
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports rst_n -activity 0 -duty 1
report_power -scene typical >> $report
