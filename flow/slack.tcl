# Worst slack of the routed calibration logic at one library corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# Parasitics
# The platform has one set of extraction rules, at nominal. We scale it by
# FLOW_RC_SCALE, up for the slow corner and down for the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Constraints
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Derates, set again here so that the figures never depend on the SDC keeping them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report
# figures.py reads it by its '== name' sections.
proc section { report name } {
    set file [open $report a]
    puts $file "== $name"
    close $file
}

set report $::env(FLOW_REPORT)
close [open $report w]
section $report "corner [file tail $::env(FLOW_LIBERTY)] rc_scale $scale"
section $report check_setup
check_setup -verbose >> $report
section $report slack
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
section $report setup_paths
report_checks -path_delay max -fields {slew cap} -digits 4 >> $report
section $report hold_paths
report_checks -path_delay min -fields {slew cap} -digits 4 >> $report
section $report electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_parasitic_annotation -report_unannotated >> $report
