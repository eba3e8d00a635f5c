`timescale 1ps/1ps

// Counts the prescaler wraps, synchronises the three hit flags and decodes the
// latched ring and prescaler codes into timestamps ts = 80*n + 10*bin(q) + f.
// A stop near a wrap takes its count from the synchroniser on the opposite edge
// of wrap, whose edges fall mid-cycle, and any other stop from the main one.
// Start low clears everything but ts, so a new measurement needs no rst_n.
// In calibration mode ref_en lets chosen ref_clk pulses through to the banks.

module temtoa_logic #(
  parameter int COUNT_DELAY = 2,
  parameter int STAMP_OFFSET = -2
) (
  input  logic        rst_n,
  input  logic        start,
  input  logic        wrap,
  input  logic [2:0]  hit,
  input  logic [4:0]  taps0, taps1, taps2,
  input  logic [2:0]  count0, count1, count2,
  input  logic [2:0]  late0, late1, late2,
  input  logic        cal,
  input  logic        ref_clk,
  input  logic [7:0]  cal_edge,
  output logic [17:0] ts0, ts1, ts2,
  output logic [2:0]  valid,
  output logic [2:0]  ref_en,
  output logic        overflow
);

  // The window is 2**18 LSB from start, the range of ts: 6.3 us at the fast
  // corner's 24 ps LSB and 14.6 us at the slow corner's 55.6 ps.
  localparam int WINDOW = 2 ** 18;

  // first wrap at which the ring has passed the window
  localparam int WINDOW_WRAPS = (WINDOW - STAMP_OFFSET - COUNT_DELAY + 80) / 80;

  // The wrap counter holds at 4095, about 65,000 LSB past the window, so any
  // later stop still decodes beyond the window and its stamp saturates.
  localparam int WRAP_BITS = 12;

  logic clear_n, cal_clear_n;
  logic [WRAP_BITS-1:0] wraps;
  logic [2:0] clipped;
  logic [7:0] ref_falls, last_fall;
  logic first_en, last_en;

  assign clear_n = rst_n & start;

  // wrap counter, q2 falling
  always_ff @(negedge wrap or negedge clear_n)
    if (!clear_n)    wraps <= '0;
    else if (~&wraps) wraps <= wraps + 1'b1;

  // overflow, set on the first wrap past the window or by a saturated stamp
  always_ff @(negedge wrap or negedge clear_n)
    if (!clear_n) overflow <= 1'b0;
    else if (wraps >= WRAP_BITS'(WINDOW_WRAPS - 1) || |clipped) overflow <= 1'b1;

  // calibration edges
  // ref_en moves on the falling edge of ref_clk, so each bank gets whole
  // ref_clk pulses. Banks 0 and 2 take the pulse after the first fall and
  // bank 1 the one after fall N, which puts N - 1 periods between ts0 and ts1.
  // N below 2 counts as 2.
  assign cal_clear_n = clear_n & cal;
  assign last_fall = (cal_edge < 8'd2 ? 8'd2 : cal_edge) - 8'd1;

  always_ff @(negedge ref_clk or negedge cal_clear_n)
    if (!cal_clear_n) begin
      ref_falls <= '0;
      first_en <= 1'b0;
      last_en <= 1'b0;
    end else begin
      if (~&ref_falls) ref_falls <= ref_falls + 1'b1;
      first_en <= ref_falls == 8'd0;
      last_en <= ref_falls == last_fall;
    end

  assign ref_en = {first_en, last_en, first_en};

  temtoa_channel #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET), .WRAP_BITS(WRAP_BITS), .WINDOW(WINDOW))
    channel0 (.rst_n, .clear_n, .wrap, .wraps, .hit(hit[0]), .taps(taps0), .count(count0), .late(late0),
              .ts(ts0), .valid(valid[0]), .clipped(clipped[0]));
  temtoa_channel #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET), .WRAP_BITS(WRAP_BITS), .WINDOW(WINDOW))
    channel1 (.rst_n, .clear_n, .wrap, .wraps, .hit(hit[1]), .taps(taps1), .count(count1), .late(late1),
              .ts(ts1), .valid(valid[1]), .clipped(clipped[1]));
  temtoa_channel #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET), .WRAP_BITS(WRAP_BITS), .WINDOW(WINDOW))
    channel2 (.rst_n, .clear_n, .wrap, .wraps, .hit(hit[2]), .taps(taps2), .count(count2), .late(late2),
              .ts(ts2), .valid(valid[2]), .clipped(clipped[2]));

endmodule


// The channel stays in this file, so the flow and the benches read one source.
/* verilator lint_off DECLFILENAME */
module temtoa_channel #(
  parameter int COUNT_DELAY = 2,
  parameter int STAMP_OFFSET = -2,
  parameter int WRAP_BITS = 12,
  parameter int WINDOW = 2 ** 18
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
  output logic                 valid,
  output logic                 clipped
);

  localparam int EDGE = COUNT_DELAY - 1;

  logic main_first, main_second, ready;
  logic opposite_first, opposite_second, opposite_held;
  logic [WRAP_BITS-1:0] wraps_main, wraps_opposite, wraps_chosen;
  logic [4:0] code;
  logic [3:0] phase;
  logic use_late, write, below, beyond;
  logic [2:0] sample, sample_bin;
  logic [WRAP_BITS+6:0] product, product_held;
  logic signed [8:0] remainder, remainder_held;
  logic signed [WRAP_BITS+8:0] stamp;
  int offset, carry;

  // phase from taps, one bubble corrected
  function automatic logic [3:0] phase_of(input logic [4:0] ring_code);
    case (ring_code)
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
      ready <= 1'b0;
      wraps_main <= '0;
      wraps_opposite <= '0;
      valid <= 1'b0;
    end else begin
      {main_second, main_first} <= {main_first, hit};
      opposite_held <= opposite_second;
      ready <= main_second && opposite_held;
      if (main_first && !main_second) wraps_main <= wraps - 1'b1;
      if (opposite_second && !opposite_held) wraps_opposite <= wraps - 1'b1;
      if (ready) valid <= 1'b1;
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

  // The stamp is 80 * wraps + remainder. The remainder comes from the latched
  // codes alone, which settle long before the flag, and the wrap product is
  // registered once before the sum, so no path carries both in one wrap period
  // and the stamp comes one wrap later.
  assign carry = use_late ? (offset >= 8 ? -1 : (offset <= -8 ? 1 : 0)) : (offset < 0 ? 1 : 0);

  // A stop in counts 6 and 7 is seen on the same rising wrap as a stop in
  // counts 0 and 1 of the next cycle, so it belongs one wrap earlier.
  assign wraps_chosen = (sample_bin >= 3'd6 || sample_bin <= 3'd1) ? wraps_opposite : wraps_main;
  assign remainder = 9'(10 * (int'(sample_bin) + carry) + int'(phase) + STAMP_OFFSET - (sample_bin >= 3'd6 ? 80 : 0));

  assign product = {1'b0, wraps_chosen, 6'b0} + {3'b0, wraps_chosen, 4'b0};

  always_ff @(negedge wrap or negedge clear_n)
    if (!clear_n) begin
      product_held <= '0;
      remainder_held <= '0;
    end else begin
      product_held <= product;
      remainder_held <= remainder;
    end

  // stamp, held at 0 and saturated at the end of the window
  // A stop within two LSB of start decodes below the stamp offset.
  // a stamp from WINDOW on lies past the window, which is the range of ts
  assign stamp = $signed({2'b00, product_held}) + $signed({{(WRAP_BITS){remainder_held[8]}}, remainder_held});
  assign below = stamp[WRAP_BITS+8];
  assign beyond = !below && |stamp[WRAP_BITS+7:$clog2(WINDOW)];
  assign write = ready && !valid;
  assign clipped = write && beyond;

  always_ff @(negedge wrap or negedge rst_n)
    if (!rst_n)     ts <= '0;
    else if (write) ts <= beyond ? '1 : (below ? '0 : stamp[17:0]);

endmodule
/* verilator lint_on DECLFILENAME */
