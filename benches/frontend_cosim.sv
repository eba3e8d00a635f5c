`timescale 1ps/1ps

// d_cosim wrapper: one input and one output vector, and a log of the stamps.
module frontend_cosim #(parameter int COUNT_DELAY = 4) (
  input  logic [38:0] din,
  output logic [56:0] dout
);

  logic rst_n, start, wrap;
  logic [2:0] hit, valid;
  logic [4:0] taps0, taps1, taps2;
  logic [2:0] count0, count1, count2, late0, late1, late2;
  logic [17:0] ts0, ts1, ts2;
  integer log;

  assign {rst_n, start, wrap, hit} = din[38:33];
  assign {taps2, count2, late2, taps1, count1, late1, taps0, count0, late0} = din[32:0];
  assign dout = {valid, ts2, ts1, ts0};

  temtoa_logic #(.COUNT_DELAY(COUNT_DELAY)) logic_core (
    .rst_n, .start, .wrap, .hit, .taps0, .taps1, .taps2, .count0, .count1, .count2,
    .late0, .late1, .late2, .ts0, .ts1, .ts2, .valid);

  initial log = $fopen("stamps.log", "w");

  // records read by benches/frontend.py
  always @(posedge start) $fdisplay(log, "start %0t", $time);
  always @(negedge start) $fdisplay(log, "stop %0t", $time);
  always @(posedge valid[0]) $fdisplay(log, "stamp 0 %0d %0t", ts0, $time);
  always @(posedge valid[1]) $fdisplay(log, "stamp 1 %0d %0t", ts1, $time);
  always @(posedge valid[2]) $fdisplay(log, "stamp 2 %0d %0t", ts2, $time);
  always @(negedge start) $fflush(log);

endmodule
