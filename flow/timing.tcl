# One library corner of the routed block, at that corner's own period

set corner $::env(TEMTOA_CORNER)
set results $::env(TEMTOA_RESULTS)
set out $::env(TEMTOA_REPORTS)

read_liberty $::env(TEMTOA_LIBERTY)
read_db $results/6_final.odb

# parasitics
# The kit's rules have one nominal model. We take RC 11 % high at slow and
# 11 % low at fast, about where the min and max rules of the kits lie.
set rc_factor [dict get {slow 1.11 fast 0.89} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TEMTOA_RCX_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef

read_sdc $::env(TEMTOA_SDC)
set_propagated_clock [all_clocks]

# constraints as read
check_setup -verbose > $out/${corner}_check_setup.rpt

# slack
puts "period $corner [get_property [get_clocks wrap] period]"
puts "setup $corner [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold $corner [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -group_path_count 5 -digits 3 > $out/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $out/${corner}_hold.rpt

# half-cycle paths, between the two edges of wrap
set rising [all_registers -rise_clock wrap]
set falling [all_registers -fall_clock wrap]
report_checks -from $rising -to $falling -path_delay min_max -digits 3 > $out/${corner}_half_cycle.rpt
report_checks -from $falling -to $rising -path_delay min_max -digits 3 >> $out/${corner}_half_cycle.rpt
foreach {edges from to} [list rise_fall $rising $falling fall_rise $falling $rising] {
  set paths [find_timing_paths -from $from -to $to -path_delay max]
  if {[llength $paths]} {
    set path [lindex $paths 0]
    puts "half_cycle $corner $edges [format %.4f [get_property $path slack]]\
      [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]"
  } else {
    puts "half_cycle $corner $edges none"
  }
}

# electrical rules
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/${corner}_electrical.rpt
puts "slew_violations $corner [sta::max_slew_violation_count]"
puts "capacitance_violations $corner [sta::max_capacitance_violation_count]"
puts "fanout_violations $corner [sta::max_fanout_violation_count]"

# size, fill cells aside
set cells 0
foreach cell [get_cells *] {
  if {![string match sg13g2_fill* [get_property $cell ref_name]]} { incr cells }
}
puts "cells $corner $cells registers [llength [all_registers]]"
puts "done $corner"
