`timescale 1ns/1ps

// Long records on the channel model: Poisson trains of signal pulses over a
// dark-count background (+mode=train), or isolated pulses over a charge
// spectrum for the walk histogram (+mode=spectrum). Both draw from one
// xorshift generator, so that Icarus and Verilator see the same events.
module records;

  `include "gasdpet_channel_params.svh"

  localparam real QUIET_NS = 2000.0;
  localparam real SETTLE_NS = 5000.0;
  localparam real HIT_WINDOW_NS = 30.0;
  localparam real STRIKE_WIDTH_NS = 0.01;
  localparam real SPACING_NS = 400.0;

  logic strike = 1'b0;
  real charge_pc = 0.0;
  real threshold_v;
  logic [4:0] trim = 5'd16;
  logic mask = 1'b0;
  logic hit;

  gasdpet_channel channel (.strike(strike), .charge_pc(charge_pc), .threshold_v(threshold_v),
                           .trim(trim), .mask(mask), .hit(hit));

  string mode;
  int unsigned state;
  int seed;
  real rate_mhz, dark_mhz, signal_pc, dark_pc, duration_us;
  int pulses;

  real next_signal, next_dark, last_signal;
  real rest_v, rest_correction_v, fc_per_v;
  int signals, signals_hit, darks;
  logic waiting;
  real spectrum_charge;

  // in (0, 1), never 0, so that the logarithm below stays finite
  function automatic real uniform();
    longint wide;
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    wide = {32'd0, state};
    return (real'(wide) + 1.0) / 4294967297.0;
  endfunction

  function automatic real interval(input real mhz);
    return -$ln(uniform()) * 1000.0 / mhz;
  endfunction

  task automatic strike_once(input real charge);
    charge_pc = charge;
    strike = 1'b1;
    #(STRIKE_WIDTH_NS);
    strike = 1'b0;
  endtask

  // A signal pulse counts as hit when HIT rises within the window after it.
  // A pulse that lands while HIT is still high from the one before is lost.
  always @(posedge hit) begin
    if (waiting && $realtime - last_signal <= HIT_WINDOW_NS) begin
      signals_hit = signals_hit + 1;
      waiting = 1'b0;
    end
    if (mode == "spectrum" && $realtime - last_signal <= HIT_WINDOW_NS)
      $display("pulse %0.5f %0.4f", spectrum_charge, $realtime - last_signal);
  end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "train";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    state = seed * 32'd2654435761 + 1;
    threshold_v = 10.0 * GAIN_MV_FC * 1.0e-3 / SLOPE_V_V;
    fc_per_v = 1.0 / (GAIN_MV_FC * 1.0e-3);
    waiting = 1'b0;
    signals = 0;
    signals_hit = 0;
    darks = 0;
    last_signal = -1.0e9;

    // rest level with no pulses at all
    #(QUIET_NS);
    rest_v = channel.shaper_out;
    rest_correction_v = channel.baseline_v;
    $display("rest %0.6f %0.6f", rest_v * fc_per_v, rest_correction_v * fc_per_v);

    // verilator lint_off ZERODLY
    if (mode == "train") begin
      if (!$value$plusargs("rate_mhz=%f", rate_mhz)) $fatal(1, "no +rate_mhz");
      if (!$value$plusargs("dark_mhz=%f", dark_mhz)) $fatal(1, "no +dark_mhz");
      if (!$value$plusargs("duration_us=%f", duration_us)) $fatal(1, "no +duration_us");
      signal_pc = 1.0;
      dark_pc = 0.1;

      // dark counts alone while the restorer settles on them, then the train
      next_dark = $realtime + interval(dark_mhz);
      next_signal = $realtime + SETTLE_NS + interval(rate_mhz);
      while ($realtime < QUIET_NS + SETTLE_NS + duration_us * 1000.0) begin
        if (next_signal <= next_dark) begin
          #(next_signal - $realtime);
          $display("signal %0.3f %0.6f %0.6f", $realtime, (channel.shaper_out - rest_v) * fc_per_v,
                   (channel.baseline_v - rest_correction_v) * fc_per_v);
          waiting = 1'b1;
          last_signal = $realtime;
          signals = signals + 1;
          strike_once(signal_pc);
          next_signal = next_signal + STRIKE_WIDTH_NS + interval(rate_mhz);
        end else begin
          #(next_dark - $realtime);
          darks = darks + 1;
          strike_once(dark_pc);
          next_dark = next_dark + STRIKE_WIDTH_NS + interval(dark_mhz);
        end
      end
      $display("train %0.3f %0.3f %0d %0d %0d", rate_mhz, dark_mhz, signals, darks, signals_hit);
    end else if (mode == "spectrum") begin
      if (!$value$plusargs("pulses=%d", pulses)) $fatal(1, "no +pulses");
      for (int k = 0; k < pulses; k++) begin
        spectrum_charge = 0.1 * (20.0 ** uniform());
        last_signal = $realtime;
        strike_once(spectrum_charge);
        #(SPACING_NS - STRIKE_WIDTH_NS);
      end
      $display("spectrum %0d", pulses);
    end else
      $fatal(1, "unknown +mode=%s", mode);
    // verilator lint_on ZERODLY
    $finish;
  end

endmodule
