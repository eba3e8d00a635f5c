`timescale 1ps/1ps

// d_cosim wrapper of the logic for the frontend bench, which writes stamps.log
module frontend_cosim #(parameter int COUNT_DELAY = 2, parameter int STAMP_OFFSET = -2) (
  input  logic [5:0]  control,
  input  logic [10:0] bank0,
  input  logic [10:0] bank1,
  input  logic [10:0] bank2,
  output logic [2:0]  valid,
  output logic [17:0] ts0,
  output logic [17:0] ts1,
  output logic [17:0] ts2
);

  // The Icarus shim of ngspice carries each port in one 32-bit word, and a
  // wider port arrives garbled. The inputs are therefore split into ports of
  // at most 32 bits, which the a-device fills in declaration order.

  logic rst_n, start, wrap;
  logic [2:0] hit;
  logic [4:0] taps0, taps1, taps2;
  logic [2:0] count0, count1, count2, late0, late1, late2;
  logic boot, core_start;
  logic measuring = 1'b0;
  integer log;

  assign {rst_n, start, wrap, hit} = control;
  assign {taps0, count0, late0} = bank0;
  assign {taps1, count1, late1} = bank1;
  assign {taps2, count2, late2} = bank2;

  // Icarus sees no edge at time zero, and with start low the clear input of
  // the logic never falls. A 1 ps start pulse at the beginning gives it that
  // edge, so the first measurement starts from cleared flops.
  initial begin
    boot = 1'b1;
    #1 boot = 1'b0;
  end
  assign core_start = start | boot;

  // The frontend runs no calibration, and its measurements end well inside the window.
  temtoa_logic #(.COUNT_DELAY(COUNT_DELAY), .STAMP_OFFSET(STAMP_OFFSET)) logic_core (
    .rst_n, .start(core_start), .wrap, .hit, .taps0, .taps1, .taps2, .count0, .count1, .count2,
    .late0, .late1, .late2, .cal(1'b0), .ref_clk(1'b0), .cal_edge(8'd2),
    .ts0, .ts1, .ts2, .valid, .ref_en(), .overflow());

  // stamp log
  initial log = $fopen("stamps.log", "w");

  // The inputs go from x to 0 when ngspice starts, which is no measurement.
  always @(start)
    if (start === 1'b1 && !measuring) begin
      measuring = 1'b1;
      $fdisplay(log, "start %0t", $time);
      $fflush(log);
    end else if (start === 1'b0 && measuring) begin
      measuring = 1'b0;
      $fdisplay(log, "stop %0t", $time);
      $fflush(log);
    end

  // $fstrobe waits until ts and valid have both settled in this time step.
  // The latched code (taps t4..t0, q, q_late) goes with each stamp.
  always @(posedge valid[0]) $fstrobe(log, "stamp 0 %0d %0t %b", ts0, $time, bank0);
  always @(posedge valid[1]) $fstrobe(log, "stamp 1 %0d %0t %b", ts1, $time, bank1);
  always @(posedge valid[2]) $fstrobe(log, "stamp 2 %0d %0t %b", ts2, $time, bank2);

endmodule
