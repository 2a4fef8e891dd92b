`timescale 1ns/1ps

// Real-number model of one gasdpet channel, stepped on a fixed grid of STEP_NS.
// The detector charge lands on the input node, and the preamplifier takes it
// onto its feedback capacitor with TAU_IN_NS until that saturates. The current
// it takes runs through a complex pole pair and the output pole as difference
// equations, and the restorer steers its hold capacitor by the sign of the
// shaper output. The comparator passes its overdrive through two poles and
// switches a fixed delay after they cross zero, tripping at COMP_TRIP_V and
// releasing at COMP_RELEASE_V, COMP_RELEASE_NS later. The parameters come from
// gasdpet_channel_params.svh, which scripts/fit_model.py writes from block
// simulations at one corner.
module gasdpet_channel (
  input  logic       strike,
  input  real        charge_pc,
  input  real        threshold_v,
  input  logic [4:0] trim,
  input  logic       mask,
  output logic       hit
);

  `include "gasdpet_channel_params.svh"

  localparam real PULSE_SLOW_NS = 3.0;
  localparam real PULSE_FAST_NS = 0.3;
  localparam real TRIM_STEP_FC = 0.5;
  localparam int  PENDING = 16;
  localparam real MAX_CHARGE_PC = 1000.0;

  // per-step decay factors
  localparam real DECAY_SLOW = $exp(-STEP_NS / PULSE_SLOW_NS);
  localparam real DECAY_FAST = $exp(-STEP_NS / PULSE_FAST_NS);
  localparam real DECAY_IN = $exp(-STEP_NS / TAU_IN_NS);
  localparam real DECAY_FEEDBACK = $exp(-STEP_NS / PA_TAU_NS);
  localparam real DECAY_DRAIN = $exp(-STEP_NS / PA_DRAIN_NS);
  localparam real DECAY_RECOVER = $exp(-STEP_NS / PA_RECOVER_NS);
  localparam real DECAY_OUT = $exp(-STEP_NS / TAU_OUT_NS);
  localparam real DECAY_COMP = $exp(-STEP_NS / COMP_TAU_NS);

  // The pole pair is one complex pole z = PAIR_DECAY e^(i PAIR_ANGLE) per step.
  // Its output is the imaginary part of the state, scaled for unit gain at DC.
  localparam real PAIR_DAMPING = 0.5 / (PAIR_Q * PAIR_TAU_NS);
  localparam real PAIR_ANGLE = STEP_NS * $sqrt(1.0 - 0.25 / (PAIR_Q * PAIR_Q)) / PAIR_TAU_NS;
  localparam real PAIR_DECAY = $exp(-STEP_NS * PAIR_DAMPING);
  localparam real PAIR_COS = PAIR_DECAY * $cos(PAIR_ANGLE);
  localparam real PAIR_SIN = PAIR_DECAY * $sin(PAIR_ANGLE);
  localparam real PAIR_SCALE = ((1.0 - PAIR_COS) * (1.0 - PAIR_COS) + PAIR_SIN * PAIR_SIN) / PAIR_SIN;

  // detector pulse, two exponentials in pC/ns
  real pulse_slow = 0.0;
  real pulse_fast = 0.0;
  real current = 0.0;

  // preamplifier, charges in pC
  real input_node = 0.0;
  real feedback = 0.0;
  real taken;
  real held = 0.0;
  real shaper_in = 0.0;

  // shaper chain
  real pair_real = 0.0;
  real pair_imaginary = 0.0;
  real last_real;
  real shaped = 0.0;
  real volts_per_unit;
  real shaper_out = 0.0;
  real shaper_sense = 0.0;
  real amplifier_v = 0.0;
  real decay_out;

  // restorer
  real hold_v = 0.0;
  real baseline_v = 0.0;

  // threshold and comparator
  real threshold_at_input;
  real comparator_in = 0.0;
  real trip_v;
  real stage_1 = 0.0;
  real stage_2 = 0.0;
  real last_stage_2;
  real change_ns;
  logic target = 1'b0;
  logic decided = 1'b0;

  // strikes waiting for the transit delay
  real pending_time [PENDING];
  real pending_charge [PENDING];
  int  pending_count = 0;

  // comparator output changes waiting for the fixed delay
  real switch_time [4];
  logic switch_value [4];
  int  switch_count = 0;

  real now_ns;
  real next_ns;
  real age_ns;
  longint step_index = 0;

  assign hit = (mask === 1'b1) ? 1'b0 :
               (mask === 1'b0 && !$isunknown(trim)) ? decided : 1'bx;

  // Record each strike with its own arrival time, so that the pulse lands
  // between grid points where it should. A charge that is not a number would
  // leave the shaper's state NaN for good, so such a strike is dropped. A NaN
  // fails both comparisons of the range check.
  always @(posedge strike) begin
    if (!(charge_pc >= 0.0 && charge_pc <= MAX_CHARGE_PC))
      $error("gasdpet_channel: strike of %g pC dropped, the charge must lie within 0 to %0.0f pC",
             charge_pc, MAX_CHARGE_PC);
    else if (pending_count < PENDING) begin
      pending_time[pending_count] = $realtime + DELAY_NS;
      pending_charge[pending_count] = charge_pc;
      pending_count = pending_count + 1;
    end else
      $error("gasdpet_channel: more than %0d strikes within %0.2f ns", PENDING, DELAY_NS);
  end

  // peak of the linear chain for 1 pC, for the gain
  function automatic real unit_peak();
    real slow, fast, y1, real_part, imaginary_part, old_real, y4, peak;
    slow = 1.0 / (PULSE_SLOW_NS - PULSE_FAST_NS);
    fast = slow;
    y1 = 0.0; real_part = 0.0; imaginary_part = 0.0; y4 = 0.0; peak = 0.0;
    for (int n = 0; n < $rtoi(400.0 / STEP_NS); n++) begin
      y1 = DECAY_IN * y1 + (1.0 - DECAY_IN) * (slow - fast);
      old_real = real_part;
      real_part = PAIR_COS * real_part - PAIR_SIN * imaginary_part + y1;
      imaginary_part = PAIR_SIN * old_real + PAIR_COS * imaginary_part;
      y4 = DECAY_OUT * y4 + (1.0 - DECAY_OUT) * PAIR_SCALE * imaginary_part;
      if (y4 > peak) peak = y4;
      slow = slow * DECAY_SLOW;
      fast = fast * DECAY_FAST;
    end
    return peak;
  endfunction

  function automatic real clip(input real v);
    return CLIP_V * $tanh(v / CLIP_V);
  endfunction

  initial begin
    volts_per_unit = GAIN_MV_FC / unit_peak();

    forever begin
      now_ns = $realtime;

      // pulses that have arrived
      pulse_slow = pulse_slow * DECAY_SLOW;
      pulse_fast = pulse_fast * DECAY_FAST;
      for (int k = 0; k < pending_count; k++) begin
        if (pending_time[k] <= now_ns) begin
          age_ns = now_ns - pending_time[k];
          pulse_slow = pulse_slow + pending_charge[k] / (PULSE_SLOW_NS - PULSE_FAST_NS) * $exp(-age_ns / PULSE_SLOW_NS);
          pulse_fast = pulse_fast + pending_charge[k] / (PULSE_SLOW_NS - PULSE_FAST_NS) * $exp(-age_ns / PULSE_FAST_NS);
          for (int j = k; j < pending_count - 1; j++) begin
            pending_time[j] = pending_time[j + 1];
            pending_charge[j] = pending_charge[j + 1];
          end
          pending_count = pending_count - 1;
          k = k - 1;
        end
      end
      current = pulse_slow - pulse_fast;

      // Preamplifier. The loop takes the input node's charge with TAU_IN_NS,
      // and the pole-zero network hands the shaper exactly the current it
      // takes. Once Cf holds PA_SAT_PC the output is pinned, the loop takes
      // only what Rf lets off Cf, and the rest of the charge waits on the
      // input node, which Rf now drains as well. A large pulse therefore
      // reaches the shaper as a long flat current. When the input node has
      // emptied, that current dies away with PA_RECOVER_NS rather than at once.
      input_node = input_node + current * STEP_NS;
      taken = (1.0 - DECAY_IN) * input_node;
      feedback = DECAY_FEEDBACK * feedback + taken;
      if (feedback >= PA_SAT_PC) begin
        taken = taken - (feedback - PA_SAT_PC);
        feedback = PA_SAT_PC;
        input_node = DECAY_DRAIN * (input_node - taken);
        held = taken / STEP_NS;
      end else begin
        input_node = input_node - taken;
        held = DECAY_RECOVER * held;
      end
      shaper_in = (taken / STEP_NS > held) ? taken / STEP_NS : held;

      // The pole pair gives the pulse its fast fall and its small undershoot.
      // The amplifier clips at outp/outn, and its output stage pulls down at
      // no more than SLEW_V_NS, which holds a large pulse's fall back as on
      // the transistors. The output resistors' pole follows.
      last_real = pair_real;
      pair_real = PAIR_COS * pair_real - PAIR_SIN * pair_imaginary + shaper_in;
      pair_imaginary = PAIR_SIN * last_real + PAIR_COS * pair_imaginary;
      shaped = PAIR_SCALE * pair_imaginary;
      shaper_sense = clip(volts_per_unit * shaped) + baseline_v;
      if (step_index == 0 || shaper_sense > amplifier_v - SLEW_V_NS * STEP_NS)
        amplifier_v = shaper_sense;
      else
        amplifier_v = amplifier_v - SLEW_V_NS * STEP_NS;

      // The output pole slows as TAU_OUT_NS (1 + (v / SLOW_V)^2) with the
      // output's swing.
      decay_out = $exp(-STEP_NS / (TAU_OUT_NS * (1.0 + (shaper_out / SLOW_V) ** 2)));
      shaper_out = decay_out * shaper_out + (1.0 - decay_out) * amplifier_v;

      // restorer: a fixed current into or out of the hold capacitor by the
      // sign of the output, within the hold node's range
      if (amplifier_v > 0.0)
        hold_v = hold_v - BLR_DOWN_UA * STEP_NS / BLR_HOLD_PF * 1.0e-3;
      else
        hold_v = hold_v + BLR_UP_UA * STEP_NS / BLR_HOLD_PF * 1.0e-3;
      if (hold_v > BLR_HIGH_V) hold_v = BLR_HIGH_V;
      if (hold_v < BLR_LOW_V) hold_v = BLR_LOW_V;
      baseline_v = BLR_GAIN * hold_v;

      // Threshold stage. Once the comparator has decided high it trips back
      // at the channel's static release point, so that HIT falls where the
      // transistors' does. The rising trip COMP_TRIP_V comes from the step
      // delays instead and lies about 2.5 mV above the static trip.
      threshold_at_input = SLOPE_V_V * threshold_v - REST_V
                         + TRIM_STEP_FC * ($itor(trim) - 16.0) * GAIN_MV_FC * 1.0e-3;
      comparator_in = shaper_out - threshold_at_input;
      trip_v = target ? COMP_RELEASE_V : COMP_TRIP_V;

      // comparator, with its stages settled on the first step
      if (step_index == 0) begin
        stage_1 = comparator_in - trip_v;
        stage_2 = stage_1;
      end
      last_stage_2 = stage_2;
      stage_1 = DECAY_COMP * stage_1 + (1.0 - DECAY_COMP) * (comparator_in - trip_v);
      stage_2 = DECAY_COMP * stage_2 + (1.0 - DECAY_COMP) * stage_1;
      // The release's delay is longer than the trip's, so a trip decided soon
      // after a release can land before it. The output then never falls: the
      // pending release is dropped and the trip is not scheduled.
      if ((stage_2 > 0.0) != target) begin
        change_ns = now_ns - STEP_NS * stage_2 / (stage_2 - last_stage_2)
                  + (target ? COMP_RELEASE_NS : COMP_DELAY_NS);
        if (switch_count > 0 && change_ns <= switch_time[switch_count - 1])
          switch_count = switch_count - 1;
        else if (switch_count < 4) begin
          switch_time[switch_count] = change_ns;
          switch_value[switch_count] = !target;
          switch_count = switch_count + 1;
        end else
          $error("gasdpet_channel: more than 4 output changes within %0.2f ns", COMP_RELEASE_NS);
        target = !target;
      end

      // next grid point, stopping for a scheduled output change on the way
      // verilator lint_off ZERODLY
      step_index = step_index + 1;
      next_ns = step_index * STEP_NS;
      while (switch_count > 0 && switch_time[0] < next_ns) begin
        if (switch_time[0] > $realtime) #(switch_time[0] - $realtime);
        decided = switch_value[0];
        for (int j = 0; j < switch_count - 1; j++) begin
          switch_time[j] = switch_time[j + 1];
          switch_value[j] = switch_value[j + 1];
        end
        switch_count = switch_count - 1;
      end
      #(next_ns - $realtime);
      // verilator lint_on ZERODLY
    end
  end

endmodule
