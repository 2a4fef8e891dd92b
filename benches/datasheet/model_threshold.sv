`timescale 1ns/1ps

// The standard pulse's 50 % point against the setting, found by bisection on the channel model.
module model_threshold;

  localparam int SETTINGS = 4;
  localparam int STEPS = 10;

  logic strike = 1'b0;
  real charge_pc = 0.0;
  real threshold_v = 0.0;
  logic [4:0] trim = 5'd16;
  logic mask = 1'b0;
  logic hit;
  int rises = 0;
  int earlier = 0;
  logic answered = 1'b0;

  int settings_fc [SETTINGS] = '{5, 10, 20, 50};

  gasdpet_channel channel (.strike(strike), .charge_pc(charge_pc), .threshold_v(threshold_v),
                           .trim(trim), .mask(mask), .hit(hit));

  always @(posedge hit) rises = rises + 1;

  // one strike, answered if HIT rises within 300 ns; then 5 us for the restorer
  task automatic probe(input real charge);
    earlier = rises;
    charge_pc = charge;
    strike = 1'b1;
    #1 strike = 1'b0;
    #300;
    answered = rises > earlier;
    #4700;
  endtask

  initial begin
    real low_fc;
    real high_fc;
    real middle_fc;

    // verilator lint_off ZERODLY
    for (int s = 0; s < SETTINGS; s++) begin
      threshold_v = settings_fc[s] * 0.01;
      #20000;
      low_fc = settings_fc[s] * 0.5;
      high_fc = settings_fc[s] * 2.0;
      for (int step = 0; step < STEPS; step++) begin
        middle_fc = (low_fc + high_fc) / 2.0;
        probe(middle_fc * 1e-3);
        if (answered) high_fc = middle_fc;
        else low_fc = middle_fc;
      end
      $display("thr50_fc_at_%0d = %.4f", settings_fc[s], (low_fc + high_fc) / 2.0);
    end
    $finish;
  end

endmodule
