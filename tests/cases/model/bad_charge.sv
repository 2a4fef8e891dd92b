`timescale 1ns/1ps

// Three strikes with charges the model must refuse, then a good 0.5 pC one.
module bad_charge;

  `include "gasdpet_channel_params.svh"

  logic strike = 1'b0;
  real charge_pc = 0.0;
  real threshold_v;
  logic [4:0] trim = 5'd16;
  logic mask = 1'b0;
  logic hit;

  real charges [4];
  int hits;

  gasdpet_channel channel (.strike(strike), .charge_pc(charge_pc), .threshold_v(threshold_v),
                           .trim(trim), .mask(mask), .hit(hit));

  always @(posedge hit) hits = hits + 1;

  initial begin
    // 10 fC above the baseline
    threshold_v = (10.0 * GAIN_MV_FC * 1.0e-3 + REST_V) / SLOPE_V_V;
    // Icarus cannot fold $bitstoreal into a parameter, so the NaN and the
    // infinity are made here.
    charges = '{$bitstoreal(64'h7ff8_0000_0000_0000), $bitstoreal(64'h7ff0_0000_0000_0000), -1.0, 0.5};

    for (int k = 0; k < 4; k++) begin
      #1000;
      $display("strike %0d %g", k, charges[k]);
      hits = 0;
      charge_pc = charges[k];
      strike = 1'b1;
      #500;
      strike = 1'b0;
      $display("hits %0d %0d", k, hits);
    end
    $display("done");
    $finish;
  end

endmodule
