# temtoa_logic constraints

# wrap period at each library corner
# wrap falls once every 80 ring stages, 80 x 55.6 ps = 4.448 ns at slow and
# 80 x 24.0 ps = 1.920 ns at fast (ring bench, sign-off run). Each corner is
# timed at its own ring period less 10 %.
set period(slow) 4.00
set period(fast) 1.73

# TEMTOA_CORNER names the one library corner of a timing session. The flow
# loads both libraries into one session and repairs at the slow period.
if {[info exists ::env(TEMTOA_CORNER)]} {
  set wrap_period $period($::env(TEMTOA_CORNER))
} else {
  set wrap_period $period(slow)
}

# calibration reference, 200 MHz at most
set ref_period 5.0

proc ports_named {patterns} {
  set found {}
  foreach pattern $patterns {
    set found [concat $found [get_ports -quiet $pattern]]
  }
  return $found
}

# clocks
create_clock -name wrap -period $wrap_period [get_ports wrap]

# No register path joins ref_clk and wrap, so they need no exception.
if {[llength [get_ports -quiet ref_clk]]} {
  create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# latched codes
# The banks hold taps, count and late from the stop on, and ts loads them on
# the third fall of wrap after hit at the earliest, so they have two cycles.
set codes [ports_named {taps* count* late*}]
set_input_delay 0.0 -clock wrap -clock_fall $codes
set_multicycle_path 2 -setup -from $codes
set_multicycle_path 1 -hold -from $codes

# stop flags
# hit is asynchronous and goes to two-flop synchronisers on both edges of
# wrap. The decode takes each synchroniser only for stops two prescaler counts
# or more from its edge, so we bound hit to one count, an eighth of the period.
set hits [ports_named {hit*}]
set_input_delay 0.0 -clock wrap $hits
set_max_delay -ignore_clock_latency -from $hits [expr {$wrap_period / 8}]
set_false_path -hold -from $hits

# asynchronous clears
# start, rst_n and cal clear the registers directly. start also starts the
# ring, whose first fall of wrap comes a whole period later, so we bound the
# release to half a period to free every register before that edge.
set clears [ports_named {rst_n start cal}]
set_input_delay 0.0 -clock wrap $clears
set_max_delay -ignore_clock_latency -from $clears [expr {$wrap_period / 2}]
set_false_path -hold -from $clears

# results
# ts, valid and overflow change on the fall of wrap. The reader gets a fifth
# of the period for its setup.
set results [ports_named {ts* valid* overflow}]
set_output_delay [expr {0.2 * $wrap_period}] -max -clock wrap -clock_fall $results
set_output_delay 0.0 -min -clock wrap -clock_fall $results

# calibration
# cal_edge is set before cal rises. ref_en moves on the fall of ref_clk and
# gates the banks' pulse, so it must settle before the next rise.
if {[llength [get_ports -quiet ref_clk]]} {
  set edges [ports_named {cal_edge*}]
  set_input_delay [expr {0.2 * $ref_period}] -clock ref_clk -clock_fall $edges
  set enables [ports_named {ref_en*}]
  set_output_delay [expr {0.2 * $ref_period}] -max -clock ref_clk $enables
  set_output_delay 0.0 -min -clock ref_clk $enables
}
