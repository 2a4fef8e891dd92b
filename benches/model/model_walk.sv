`timescale 1ns/1ps

// Hits of the channel model for the walk bench's five charges and two large pulses.
module model_walk;

  localparam int PULSES = 7;

  logic strike = 1'b0;
  real charge_pc = 0.0;
  real threshold_v = 0.0;
  logic [4:0] trim = 5'd16;
  logic mask = 1'b0;
  logic hit;

  // one charge a microsecond, as on the transistors, then 10 and 100 pC
  // 500 ns apart, as in the transistors' large-pulse run
  real charges [PULSES] = '{0.1, 0.2, 0.5, 1.0, 2.0, 10.0, 100.0};
  real starts_ns [PULSES] = '{1000.0, 2000.0, 3000.0, 4000.0, 5000.0, 7000.0, 7500.0};
  localparam real END_NS = 9500.0;

  real start_ns = 0.0;
  real rise_ns;
  real fall_ns;
  int rises = 0;

  gasdpet_channel channel (.strike(strike), .charge_pc(charge_pc), .threshold_v(threshold_v),
                           .trim(trim), .mask(mask), .hit(hit));

  always @(posedge hit) begin
    if (rises == 0) rise_ns = $realtime - start_ns;
    rises = rises + 1;
  end

  always @(negedge hit)
    if (rises == 1 && fall_ns < 0.0) fall_ns = $realtime - start_ns;

  initial begin
    if (!$value$plusargs("threshold_v=%f", threshold_v)) begin
      $display("error: no +threshold_v");
      $fatal(1);
    end

    // verilator lint_off ZERODLY
    for (int k = 0; k < PULSES; k++) begin
      #(starts_ns[k] - $realtime);
      start_ns = $realtime;
      rises = 0;
      rise_ns = -1.0;
      fall_ns = -1.0;
      charge_pc = charges[k];
      strike = 1'b1;
      #10;
      strike = 1'b0;
      #((k < PULSES - 1 ? starts_ns[k + 1] : END_NS) - 1.0 - $realtime);
      $display("pulse %0.1f %0d %0.4f %0.4f", charges[k], rises, rise_ns, fall_ns);
    end
    // verilator lint_on ZERODLY
    $finish;
  end

endmodule
