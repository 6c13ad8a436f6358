# One corner a session, so that no clock latency mixes the corners.
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(OUT)/$::env(CORNER).spef
read_spef $::env(OUT)/$::env(CORNER).spef

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 \
  > $::env(OUT)/$::env(CORNER)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 \
  > $::env(OUT)/$::env(CORNER)_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators
