`timescale 1ps/1ps

// Counts the prescaler wraps, synchronises the three hit flags and decodes the
// latched ring and prescaler codes into timestamps ts = 80*n + 10*bin(q) + f.
// Each flag is synchronised on both edges of wrap. A stop near a wrap is counted
// from the opposite-edge synchroniser, whose edges fall in the middle of the
// prescaler cycle, and any other stop from the main one. Start low clears the
// counter, the synchronisers and valid, so a new measurement needs no rst_n.

module temtoa_logic #(
  parameter int COUNT_DELAY = 2,
  parameter int STAMP_OFFSET = 1,
  parameter int WRAP_BITS = 12
) (
  input  logic        rst_n,
  input  logic        start,
  input  logic        wrap,
  input  logic [2:0]  hit,
  input  logic [4:0]  taps0, taps1, taps2,
  input  logic [2:0]  count0, count1, count2,
  input  logic [2:0]  late0, late1, late2,
  output logic [17:0] ts0, ts1, ts2,
  output logic [2:0]  valid
);

  logic clear_n;
  logic [WRAP_BITS-1:0] wraps;

  assign clear_n = rst_n & start;

  // wrap counter, q2 falling
  always_ff @(negedge wrap or negedge clear_n)
    if (!clear_n) wraps <= '0;
    else          wraps <= wraps + 1'b1;

  temtoa_channel #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET), .WRAP_BITS(WRAP_BITS)) channel0 (
    .rst_n, .clear_n, .wrap, .wraps, .hit(hit[0]), .taps(taps0), .count(count0), .late(late0),
    .ts(ts0), .valid(valid[0]));
  temtoa_channel #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET), .WRAP_BITS(WRAP_BITS)) channel1 (
    .rst_n, .clear_n, .wrap, .wraps, .hit(hit[1]), .taps(taps1), .count(count1), .late(late1),
    .ts(ts1), .valid(valid[1]));
  temtoa_channel #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET), .WRAP_BITS(WRAP_BITS)) channel2 (
    .rst_n, .clear_n, .wrap, .wraps, .hit(hit[2]), .taps(taps2), .count(count2), .late(late2),
    .ts(ts2), .valid(valid[2]));

endmodule


module temtoa_channel #(
  parameter int COUNT_DELAY = 2,
  parameter int STAMP_OFFSET = 1,
  parameter int WRAP_BITS = 12
) (
  input  logic                 rst_n,
  input  logic                 clear_n,
  input  logic                 wrap,
  input  logic [WRAP_BITS-1:0] wraps,
  input  logic                 hit,
  input  logic [4:0]           taps,
  input  logic [2:0]           count,
  input  logic [2:0]           late,
  output logic [17:0]          ts,
  output logic                 valid
);

  localparam int EDGE = COUNT_DELAY - 1;

  logic main_first, main_second;
  logic opposite_first, opposite_second, opposite_held;
  logic [WRAP_BITS-1:0] wraps_main, wraps_opposite;
  logic [4:0] code;
  logic [3:0] phase;
  logic use_late;
  logic [2:0] sample, sample_bin;
  int offset, carry, total;

  // phase from taps, one bubble corrected
  function automatic logic [3:0] phase_of(input logic [4:0] code);
    case (code)
      5'b00000: phase_of = 4'd0;  // no ring phase
      5'b00001: phase_of = 4'd1;
      5'b00010: phase_of = 4'd5;
      5'b00011: phase_of = 4'd3;
      5'b00100: phase_of = 4'd9;
      5'b00101: phase_of = 4'd0;
      5'b00110: phase_of = 4'd7;
      5'b00111: phase_of = 4'd0;
      5'b01000: phase_of = 4'd3;
      5'b01001: phase_of = 4'd2;
      5'b01010: phase_of = 4'd4;
      5'b01011: phase_of = 4'd3;
      5'b01100: phase_of = 4'd1;
      5'b01101: phase_of = 4'd1;
      5'b01110: phase_of = 4'd4;
      5'b01111: phase_of = 4'd2;
      5'b10000: phase_of = 4'd7;
      5'b10001: phase_of = 4'd9;
      5'b10010: phase_of = 4'd6;
      5'b10011: phase_of = 4'd6;
      5'b10100: phase_of = 4'd8;
      5'b10101: phase_of = 4'd9;
      5'b10110: phase_of = 4'd7;
      5'b10111: phase_of = 4'd8;
      5'b11000: phase_of = 4'd5;
      5'b11001: phase_of = 4'd2;
      5'b11010: phase_of = 4'd5;
      5'b11011: phase_of = 4'd4;
      5'b11100: phase_of = 4'd8;
      5'b11101: phase_of = 4'd0;
      5'b11110: phase_of = 4'd6;
      5'b11111: phase_of = 4'd0;  // no ring phase
    endcase
  endfunction

  // opposite-edge synchroniser
  always_ff @(posedge wrap or negedge clear_n)
    if (!clear_n) {opposite_second, opposite_first} <= 2'b00;
    else          {opposite_second, opposite_first} <= {opposite_first, hit};

  // main synchroniser and wrap capture
  // The opposite-edge result is registered here first, so only a flop-to-flop
  // path crosses the half cycle.
  always_ff @(negedge wrap or negedge clear_n)
    if (!clear_n) begin
      {main_second, main_first} <= 2'b00;
      opposite_held <= 1'b0;
      wraps_main <= '0;
      wraps_opposite <= '0;
      valid <= 1'b0;
    end else begin
      {main_second, main_first} <= {main_first, hit};
      opposite_held <= opposite_second;
      if (main_first && !main_second) wraps_main <= wraps - 1'b1;
      if (opposite_second && !opposite_held) wraps_opposite <= wraps - 1'b1;
      if (main_second && opposite_held) valid <= 1'b1;
    end

  // decode
  // q_late is read within two stages of the q transition. Its four extra
  // stages can carry it into the next count or leave the one before.
  assign code = {taps[0], taps[1], taps[2], taps[3], taps[4]};
  assign phase = phase_of(code);
  assign offset = int'(phase) - EDGE;
  assign use_late = (offset >= -2 && offset <= 2) || offset >= 8 || offset <= -8;
  assign sample = use_late ? late : count;
  assign sample_bin = {sample[2], ^sample[2:1], ^sample};

  always_comb begin
    if (use_late)   carry = offset >= 8 ? -1 : (offset <= -8 ? 1 : 0);
    else            carry = offset < 0 ? 1 : 0;
    // A stop in counts 6 and 7 is seen on the same rising wrap as a stop in
    // counts 0 and 1 of the next cycle, so it belongs one wrap earlier.
    if (sample_bin >= 3'd6)
      total = 8 * (int'(wraps_opposite) - 1) + int'(sample_bin) + carry;
    else if (sample_bin <= 3'd1)
      total = 8 * int'(wraps_opposite) + int'(sample_bin) + carry;
    else
      total = 8 * int'(wraps_main) + int'(sample_bin) + carry;
  end

  always_ff @(negedge wrap or negedge rst_n)
    if (!rst_n) ts <= '0;
    else if (main_second && opposite_held && !valid) ts <= 18'(10 * total + int'(phase) + STAMP_OFFSET);

endmodule
