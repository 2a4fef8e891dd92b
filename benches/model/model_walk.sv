`timescale 1ns/1ps

// Hit rise and fall times of the channel model at the walk bench's five charges.
module model_walk;

  logic strike = 1'b0;
  real charge_pc = 0.0;
  real threshold_v = 0.0;
  logic [4:0] trim = 5'd16;
  logic mask = 1'b0;
  logic hit;

  real charges [5] = '{0.1, 0.2, 0.5, 1.0, 2.0};
  real start_ns;

  gasdpet_channel channel (.strike(strike), .charge_pc(charge_pc), .threshold_v(threshold_v),
                           .trim(trim), .mask(mask), .hit(hit));

  initial begin
    if (!$value$plusargs("threshold_v=%f", threshold_v)) begin
      $display("error: no +threshold_v");
      $fatal(1);
    end

    // one charge a microsecond, as on the transistors
    for (int k = 0; k < 5; k++) begin
      #1000;
      charge_pc = charges[k];
      start_ns = $realtime;
      strike = 1'b1;
      fork
        begin
          @(posedge hit);
          $display("hit_time %0.1f %0.4f", charges[k], $realtime - start_ns);
          @(negedge hit);
          $display("hit_fall %0.1f %0.4f", charges[k], $realtime - start_ns);
        end
      join_none
      #300;
      disable fork;
      strike = 1'b0;
    end
    $finish;
  end

endmodule
