`timescale 1fs/1fs

// temtoa_logic in a behavioural TDC, with stops and codes from the case file

module logic_tb #(
  parameter int COUNT_DELAY = 2,
  parameter int STAMP_OFFSET = -2
);

  localparam int BANKS = 3;
  localparam longint PICOSECOND = 1000;
  localparam longint NANOSECOND = 1000000;
  localparam logic [4:0] REST_TAPS = 5'b10101;

  // logic under test
  logic rst_n, start, wrap, cal, ref_clk, overflow;
  logic [7:0] cal_edge;
  logic [2:0] hit, comparator, stop, valid, ref_en;
  logic [4:0] taps [BANKS];
  logic [2:0] count [BANKS];
  logic [2:0] late [BANKS];
  logic [17:0] ts [BANKS];

  temtoa_logic #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET)) dut (
    .rst_n, .start, .wrap, .hit,
    .taps0(taps[0]), .taps1(taps[1]), .taps2(taps[2]),
    .count0(count[0]), .count1(count[1]), .count2(count[2]),
    .late0(late[0]), .late1(late[1]), .late2(late[2]),
    .cal, .ref_clk, .cal_edge,
    .ts0(ts[0]), .ts1(ts[1]), .ts2(ts[2]), .valid, .ref_en, .overflow);

  // stop selector, the same in all three paths
  assign stop = (comparator & ~{BANKS{cal}}) | ({BANKS{ref_clk}} & ref_en);

  // current measurement, in 4-state types so that an unknown field shows
  typedef logic signed [63:0] fs_t;
  string name = "reset";
  fs_t lsb, low, high, ref_period, ref_high, ref_rise;
  integer cal_mode, edge_count, expect_overflow;
  fs_t ring_start, hit_delay, clock_delay, output_delay, late_delay, resolve, clear_delay;
  fs_t skew [BANKS];
  fs_t rise1 [BANKS];
  fs_t fall1 [BANKS];
  fs_t rise2 [BANKS];
  fs_t fall2 [BANKS];
  fs_t expect_stop [BANKS];
  fs_t expect_ts [BANKS];
  integer expect_valid [BANKS];
  logic [4:0] next_taps [BANKS];
  logic [2:0] next_count [BANKS];
  logic [2:0] next_late [BANKS];

  // observations
  logic ready = 1'b0, active = 1'b0;
  int clocks [BANKS];
  int stop_rises [BANKS];
  longint clock_time [BANKS];
  longint valid_time [BANKS];
  logic [17:0] ts_before [BANKS];
  int checks = 0, failures = 0, unknowns = 0, measurements = 0;

  // case file
  int fd, line_number = 0;

  task automatic fail(input string what);
    failures++;
    $display("logic_tb: FAIL %s: %s", name, what);
  endtask

  task automatic check(input string what, input logic [63:0] got, input logic [63:0] want);
    checks++;
    if ($isunknown(got)) begin
      unknowns++;
      $display("logic_tb: UNKNOWN %s: %s", name, what);
    end else if (got !== want) begin
      fail($sformatf("%s is %0d, expected %0d", what, got, want));
    end
  endtask

  task automatic wait_until(input longint moment);
    if (moment > $time) #(moment - $time);
  endtask

  // parsing
  task automatic next_line(output string line);
    int length;
    line = "";
    while (line.len() == 0) begin
      length = $fgets(line, fd);
      if (length == 0) $fatal(1, "logic_tb: case file ends at line %0d", line_number);
      line_number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
    end
  endtask

  task automatic unparsed(input string line);
    $fatal(1, "logic_tb: case file line %0d unparsed: %s", line_number, line);
  endtask

  task automatic read_measurement();
    string line, rest;
    integer index, valid_flag;
    fs_t stamp;

    next_line(line);
    if ($sscanf(line, "measure %s %d %d %d %d %d %d %d %d %d %s", name, lsb, low, high, cal_mode, edge_count,
                ref_period, ref_high, ref_rise, expect_overflow, rest) != 10)
      unparsed(line);
    next_line(line);
    if ($sscanf(line, "timing %d %d %d %d %d %d %d %s", ring_start, hit_delay, clock_delay, output_delay,
                late_delay, resolve, clear_delay, rest) != 7)
      unparsed(line);
    for (int k = 0; k < BANKS; k++) begin
      next_line(line);
      if ($sscanf(line, "bank %d %d %d %d %d %d %d %b %b %b %d %d %s", index, skew[k], rise1[k], fall1[k],
                  rise2[k], fall2[k], expect_stop[k], next_taps[k], next_count[k], next_late[k], valid_flag,
                  stamp, rest) != 12 || index != k)
        unparsed(line);
      // %d and %b also take x and z
      if ($isunknown({skew[k], rise1[k], fall1[k], rise2[k], fall2[k], expect_stop[k], next_taps[k], next_count[k],
                      next_late[k], valid_flag, stamp}))
        unparsed(line);
      expect_valid[k] = valid_flag;
      expect_ts[k] = stamp;
    end
    if ($isunknown({lsb, low, high, cal_mode, edge_count, ref_period, ref_high, ref_rise, expect_overflow,
                    ring_start, hit_delay, clock_delay, output_delay, late_delay, resolve, clear_delay}) ||
        lsb <= 0 || low <= 0 || high <= 0 || ref_period <= 0 || ref_high <= 0 || ref_high >= ref_period)
      $fatal(1, "logic_tb: measurement %s before line %0d is unknown or out of range", name, line_number);
  endtask

  // stimulus
  task automatic drive_ref_clk(input longint begin_time, input longint start_time, input longint end_time);
    longint phase, moment;
    phase = (begin_time - start_time - ref_rise) % ref_period;
    if (phase < 0) phase += ref_period;
    ref_clk = phase < ref_high;
    moment = begin_time - phase;
    forever begin
      if (moment + ref_high > begin_time) begin
        if (moment + ref_high >= end_time) break;
        wait_until(moment + ref_high);
        ref_clk = 1'b0;
      end
      moment += ref_period;
      if (moment >= end_time) break;
      wait_until(moment);
      ref_clk = 1'b1;
    end
  endtask

  task automatic comparator_pulse(input int k, input longint rise, input longint fall);
    if (rise < fall) begin
      wait_until(rise);
      comparator[k] = 1'b1;
      wait_until(fall);
      comparator[k] = 1'b0;
    end
  endtask

  task automatic drive_comparator(input int k, input longint start_time);
    comparator_pulse(k, start_time + rise1[k], start_time + fall1[k]);
    comparator_pulse(k, start_time + rise2[k], start_time + fall2[k]);
  endtask

  // q2 falls as the latches first see count 8j and rises at count 8j + 4
  task automatic drive_wrap(input longint start_time, input longint end_time);
    longint first, moment;
    first = start_time + ring_start;
    for (longint j = 0; ; j++) begin
      moment = first + (80 * j + 40 + COUNT_DELAY - 1) * lsb;
      if (moment >= end_time) break;
      wait_until(moment);
      wrap = 1'b1;
      moment = first + (80 * (j + 1) + COUNT_DELAY - 1) * lsb;
      if (moment >= end_time) break;
      wait_until(moment);
      wrap = 1'b0;
    end
  endtask

  // bank model: arm latch, set-only hit flag and latches
  // A stop clocks the latches once. The code outputs go unknown at the
  // clock and resolve later, and the late count is clocked four stages on.
  for (genvar k = 0; k < BANKS; k++) begin : bank
    logic armed = 1'b0, flag = 1'b0;
    longint rise_time = 0;

    initial begin
      hit[k] = 1'b0;
      taps[k] = REST_TAPS;
      count[k] = '0;
      late[k] = '0;
    end

    always @(start)
      if (start === 1'b1) begin
        armed = stop[k] !== 1'b1;
      end else begin
        armed = 1'b0;
        flag = 1'b0;
        hit[k] <= #(clear_delay) 1'b0;
      end

    always @(posedge stop[k])
      if (start === 1'b1) begin
        stop_rises[k]++;
        rise_time = $time;
        if (armed && !flag) begin
          flag = 1'b1;
          clocks[k]++;
          clock_time[k] = $time;
          hit[k] <= #(skew[k] + hit_delay) 1'b1;
          taps[k] <= #(skew[k] + clock_delay + output_delay) 'x;
          count[k] <= #(skew[k] + clock_delay + output_delay) 'x;
          taps[k] <= #(skew[k] + clock_delay + output_delay + resolve) next_taps[k];
          count[k] <= #(skew[k] + clock_delay + output_delay + resolve) next_count[k];
          late[k] <= #(skew[k] + clock_delay + late_delay + output_delay) 'x;
          late[k] <= #(skew[k] + clock_delay + late_delay + output_delay + resolve) next_late[k];
        end
      end

    // a calibration stop must be one whole ref_clk pulse
    always @(negedge stop[k])
      if (start === 1'b1) begin
        armed = 1'b1;
        if (cal === 1'b1 && $time - rise_time != ref_high)
          fail($sformatf("stop %0d lasted %0d fs, ref_clk is high for %0d fs", k, $time - rise_time, ref_high));
      end

    // valid is sticky, and its stamp is right as it rises and stays put
    always @(posedge valid[k])
      if (active) begin
        valid_time[k] = $time;
        #1;
        if (!expect_valid[k]) fail($sformatf("valid[%0d] without a stop", k));
        else check($sformatf("ts%0d as valid rises", k), ts[k], expect_ts[k]);
      end

    always @(negedge valid[k])
      if (active) fail($sformatf("valid[%0d] fell while start was high", k));

    always @(ts[k]) begin : stamp_watch
      longint moment;
      moment = $time;
      #1;
      if (active && valid[k] === 1'b1 && valid_time[k] != moment) fail($sformatf("ts%0d moved after valid", k));
    end
  end

  // ref_en
  always @(ref_en) begin
    if (ready && start === 1'b1 && cal === 1'b1 && ref_clk !== 1'b0)
      fail($sformatf("ref_en moved to %b while ref_clk was high", ref_en));
    if (ready && ref_en[0] !== ref_en[2]) fail($sformatf("ref_en is %b, banks 0 and 2 differ", ref_en));
  end

  always @(start or cal or ref_en) begin
    #1;
    if (ready && (start !== 1'b1 || cal !== 1'b1) && ref_en !== 3'b000)
      fail($sformatf("ref_en is %b with start %b and cal %b", ref_en, start, cal));
  end

  // one measurement: start low, then high
  task automatic run_measurement();
    longint begin_time, start_time, end_time, edge_number;
    real difference, ideal;

    begin_time = $time;
    start_time = begin_time + low;
    end_time = start_time + high;
    cal = cal_mode[0];
    cal_edge = edge_count[7:0];
    for (int k = 0; k < BANKS; k++) begin
      clocks[k] = 0;
      stop_rises[k] = 0;
    end
    fork
      drive_ref_clk(begin_time, start_time, end_time);
      drive_comparator(0, start_time);
      drive_comparator(1, start_time);
      drive_comparator(2, start_time);
    join_none

    wait_until(start_time);
    for (int k = 0; k < BANKS; k++) ts_before[k] = ts[k];
    active = 1'b1;
    start = 1'b1;
    fork
      drive_wrap(start_time, end_time);
    join_none

    // stamps, flags and stop times just before start falls
    wait_until(end_time - PICOSECOND);
    for (int k = 0; k < BANKS; k++) begin
      check($sformatf("valid[%0d]", k), valid[k], expect_valid[k]);
      if (expect_valid[k]) check($sformatf("ts%0d", k), ts[k], expect_ts[k]);
      else check($sformatf("ts%0d, no stamp", k), ts[k], ts_before[k]);
      check($sformatf("clocks of bank %0d", k), clocks[k], expect_stop[k] >= 0);
      if (expect_stop[k] >= 0 && clocks[k] == 1)
        check($sformatf("stop %0d after start (fs)", k), clock_time[k] - start_time, expect_stop[k]);
      if (cal_mode) check($sformatf("ref_clk pulses on stop %0d", k), stop_rises[k], 1);
    end
    check("overflow", overflow, expect_overflow);
    check("ref_en after the last edge", ref_en, 0);

    // LSB = (N - 1) * T_ref / (ts1 - ts0), and ts2 - ts0 is the skew of bank 2
    if (cal_mode && valid === 3'b111 && !$isunknown({ts[0], ts[1], ts[2]})) begin
      edge_number = edge_count < 2 ? 2 : edge_count;
      difference = real'(ts[1]) - real'(ts[0]);
      ideal = real'((edge_number - 1) * ref_period) / real'(lsb);
      checks += 2;
      if (difference - ideal > 1.0 || ideal - difference > 1.0)
        fail($sformatf("ts1 - ts0 is %0.0f, (N - 1) T_ref / LSB is %0.3f", difference, ideal));
      if (difference > 0)
        $display("logic_tb: %s: N %0d, ts1 - ts0 %0.0f, LSB %0.3f ps from ref_clk, %0.3f ps set", name, edge_number,
                 difference, (edge_number - 1) * ref_period / difference / 1000.0, lsb / 1000.0);
      difference = real'(ts[2]) - real'(ts[0]);
      ideal = real'(skew[2] - skew[0]) / real'(lsb);
      if (difference - ideal > 1.0 || ideal - difference > 1.0)
        fail($sformatf("ts2 - ts0 is %0.0f, the skew of bank 2 is %0.3f LSB", difference, ideal));
    end

    // start low clears valid, overflow and ref_en
    wait_until(end_time);
    active = 1'b0;
    start = 1'b0;
    wrap <= #(clear_delay) 1'b0;
    #(PICOSECOND);
    check("valid after start fell", valid, 0);
    check("overflow after start fell", overflow, 0);
    check("ref_en after start fell", ref_en, 0);
    measurements++;
  endtask

  initial begin
    string path, line, rest;
    integer total;

    if (!$value$plusargs("cases=%s", path)) path = "cases.txt";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_tb: no case file %s", path);
    next_line(line);
    if ($sscanf(line, "cases %d %s", total, rest) != 1 || $isunknown(total) || total <= 0) unparsed(line);

    // inputs come up unknown, then idle with rst_n low
    {rst_n, start, wrap, cal, ref_clk} = 'x;
    comparator = 'x;
    cal_edge = 'x;
    #(10 * PICOSECOND);
    {start, wrap, cal, ref_clk} = '0;
    comparator = '0;
    cal_edge = 8'd2;
    rst_n = 1'b0;
    #(NANOSECOND);
    rst_n = 1'b1;
    #(PICOSECOND);
    ready = 1'b1;

    // back-to-back measurements, no further rst_n
    for (int m = 0; m < total; m++) begin
      read_measurement();
      run_measurement();
    end
    next_line(line);
    if (line != "end") unparsed(line);

    $display("logic_tb: measurements %0d, checks %0d, failures %0d, unknown %0d", measurements, checks,
             failures, unknowns);
    $display("logic_tb: done");
    $finish;
  end

endmodule
