`timescale 1fs/1fs

// Reset test of temtoa_logic: every output known and at rest after rst_n, inputs idle

module reset_tb #(
  parameter int COUNT_DELAY = 2,
  parameter int STAMP_OFFSET = -2
);

  localparam longint PICOSECOND = 1000;
  localparam longint NANOSECOND = 1000000;
  localparam int SAMPLES = 200;

  logic rst_n, start, wrap, cal, ref_clk, overflow;
  logic [7:0] cal_edge;
  logic [2:0] hit, valid, ref_en;
  logic [4:0] taps0, taps1, taps2;
  logic [2:0] count0, count1, count2, late0, late1, late2;
  logic [17:0] ts0, ts1, ts2;

  temtoa_logic #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET)) dut (
    .rst_n, .start, .wrap, .hit, .taps0, .taps1, .taps2, .count0, .count1, .count2,
    .late0, .late1, .late2, .cal, .ref_clk, .cal_edge,
    .ts0, .ts1, .ts2, .valid, .ref_en, .overflow);

  int failures = 0, unknowns = 0;
  bit [5:0] unknown_seen = '0, wrong_seen = '0;

  task automatic look(input int index, input string port, input logic [17:0] got, input logic [17:0] rest);
    if ($isunknown(got)) begin
      if (!unknown_seen[index]) begin
        unknowns++;
        $display("reset_tb: UNKNOWN %s is %b at %0t fs", port, got, $time);
      end
      unknown_seen[index] = 1'b1;
    end else if (got !== rest) begin
      if (!wrong_seen[index]) begin
        failures++;
        $display("reset_tb: FAIL %s is %0d after rst_n, expected %0d", port, got, rest);
      end
      wrong_seen[index] = 1'b1;
    end
  endtask

  initial begin
    // inputs come up unknown, then go to their idle levels with rst_n low
    {rst_n, start, wrap, cal, ref_clk} = 'x;
    hit = 'x;
    {taps0, taps1, taps2} = 'x;
    {count0, count1, count2, late0, late1, late2} = 'x;
    cal_edge = 'x;
    #(10 * PICOSECOND);
    rst_n = 1'b0;
    {start, wrap, cal, ref_clk} = '0;
    hit = '0;
    {taps0, taps1, taps2} = {3{5'b10101}};
    {count0, count1, count2, late0, late1, late2} = '0;
    cal_edge = 8'd2;
    #(NANOSECOND);
    rst_n = 1'b1;

    // each output port counts once, however often it is wrong
    #(PICOSECOND);
    repeat (SAMPLES) begin
      look(0, "ts0", ts0, 0);
      look(1, "ts1", ts1, 0);
      look(2, "ts2", ts2, 0);
      look(3, "valid", 18'(valid), 0);
      look(4, "ref_en", 18'(ref_en), 0);
      look(5, "overflow", 18'(overflow), 0);
      #(100 * PICOSECOND);
    end

    $display("reset_tb: ports 6, failures %0d, unknown %0d", failures, unknowns);
    $display("reset_tb: done");
    $finish;
  end

endmodule
