# DESIGN AT ONE CORNER
read_liberty $::env(SEQFLOW_LIBERTY)
read_db $::env(SEQFLOW_ODB)
read_sdc flow/swo_seq.sdc
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
# The extracted values reach the timer only through a SPEF file.
write_spef $::env(SEQFLOW_SPEF)
read_spef $::env(SEQFLOW_SPEF)
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers\.\s+Found 0 partially unannotated drivers\.} $annotation]} {
  error "the extraction left nets out:\n$annotation"
}

# DERATE
# The SDC sets the same derate for the flow's repairs. It is set again here so that the
# verdict never depends on an edit to the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# CONSTRAINTS
with_output_to_variable problems { check_setup -verbose }
if {$problems ne ""} {
  error "the constraints leave paths out:\n$problems"
}

# REPORTS
report_checks -path_delay min_max -format full_clock_expanded -digits 3
foreach {check side} {setup max hold min} {
  set slack [sta::worst_slack -$side]
  # An unconstrained design gives an infinite slack.
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    error "no $check slack at the $::env(SEQFLOW_CORNER) corner: $slack"
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $::env(SEQFLOW_CORNER) $slack]
}
