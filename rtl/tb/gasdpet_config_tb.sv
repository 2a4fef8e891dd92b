`timescale 1ns/1ps

// Configuration register around four channel models
module gasdpet_config_tb;

  `include "gasdpet_channel_params.svh"

  localparam int  CHANNELS = 4;
  localparam real CLOCK_NS = 10.0;
  // SPI half period just above five clock periods, so the edges drift across
  // the clock phase and the SPI runs at the limit of f_clk / 10
  localparam real HALF_NS = 51.3;
  localparam real STRIKE_GAP_NS = 500.0;
  localparam real TRIM_STEP_FC = 0.5;
  localparam real SEARCH_MAX_FC = 40.0;
  localparam int  SEARCH_STEPS = 14;
  localparam real SEARCH_TOLERANCE_FC = 0.02;
  localparam real STEP_TOLERANCE = 0.10;
  localparam real MASK_CHARGE_PC = 0.5;
  localparam logic [5:0] RESET_WORD = {1'b0, 5'd16};

  // threshold setting per fC and the setting for 20 fC, from the model's own
  // scale, so the bench follows a refit of the parameters
  // At 20 fC the lowest code still leaves 12 fC, well clear of the
  // comparator's hysteresis (about 2 fC), so every code releases HIT after
  // its pulse.
  localparam real SETTING_V_PER_FC = GAIN_MV_FC * 1.0e-3 / SLOPE_V_V;
  localparam real THRESHOLD_V = 20.0 * SETTING_V_PER_FC + REST_V / SLOPE_V_V;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'b1;
  logic spi_sck = 1'b0;
  logic spi_csn = 1'b1;
  logic spi_mosi = 1'b0;
  logic spi_miso;
  logic [CHANNELS-1:0][4:0] trim;
  logic [CHANNELS-1:0] mask;

  logic [CHANNELS-1:0] strike = '0;
  real charge_pc [CHANNELS];
  real threshold_v [CHANNELS];
  logic [CHANNELS-1:0] hit;
  int hit_count [CHANNELS];

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;

  always #(CLOCK_NS / 2.0) if (clock_on) clk = !clk;

  gasdpet_config #(.CHANNELS(CHANNELS)) config_register (
    .clk, .rst_n, .spi_sck, .spi_csn, .spi_mosi, .spi_miso, .trim, .mask
  );

  for (genvar c = 0; c < CHANNELS; c++) begin : channel
    gasdpet_channel model (
      .strike(strike[c]),
      .charge_pc(charge_pc[c]),
      .threshold_v(threshold_v[c]),
      .trim(trim[c]),
      .mask(mask[c]),
      .hit(hit[c])
    );

    always @(posedge hit[c]) hit_count[c]++;
  end

  // checks
  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, message);
    end
  endtask

  task automatic count_unknowns(input string phase);
    logic [CHANNELS*7:0] outputs;
    int unknown;
    outputs = {spi_miso, hit, mask, trim};
    unknown = 0;
    for (int i = 0; i <= CHANNELS * 7; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    if (unknown > 0) $display("UNKNOWN %0d outputs %s", unknown, phase);
    reset_unknowns += unknown;
  endtask

  // SPI master, mode 0, MSB first; sends the low bits of word
  task automatic spi_frame(input logic [31:0] word, input int bits, output logic [31:0] received);
    received = '0;
    spi_csn = 1'b0;
    for (int i = bits - 1; i >= 0; i--) begin
      spi_mosi = word[i];
      #(HALF_NS);
      received = {received[30:0], spi_miso};
      spi_sck = 1'b1;
      #(HALF_NS);
      spi_sck = 1'b0;
    end
    #(HALF_NS);
    spi_csn = 1'b1;
    spi_mosi = 1'b0;
    #(HALF_NS);
  endtask

  // The register's word as the bench expects it, so every write frame can
  // also check the word it replaces.
  logic [5:0] expected_word [CHANNELS];

  task automatic write_channel(input int c, input logic [5:0] value, input string when);
    logic [31:0] received;
    spi_frame(32'({1'b1, 7'(c), 2'b00, value}), 16, received);
    check(received[7:0] === {2'b00, expected_word[c]},
          $sformatf("%s: write to channel %0d returns %02h, expected %02h",
                    when, c, received[7:0], {2'b00, expected_word[c]}));
    expected_word[c] = value;
  endtask

  task automatic read_channel(input int c, input string when);
    logic [31:0] received;
    spi_frame(32'({1'b0, 7'(c), 8'h00}), 16, received);
    check(received[7:0] === {2'b00, expected_word[c]},
          $sformatf("%s: channel %0d reads %02h, expected %02h",
                    when, c, received[7:0], {2'b00, expected_word[c]}));
  endtask

  task automatic check_outputs(input string when);
    for (int c = 0; c < CHANNELS; c++)
      check({mask[c], trim[c]} === expected_word[c],
            $sformatf("%s: channel %0d drives %02h, expected %02h",
                      when, c, {mask[c], trim[c]}, expected_word[c]));
  endtask

  task automatic read_all(input string when);
    for (int c = 0; c < CHANNELS; c++) read_channel(c, when);
    check_outputs(when);
  endtask

  // detector pulses
  // Icarus takes no unpacked array as a task argument, so the charges and the
  // thresholds found are kept here.
  real strike_fc [CHANNELS];
  real threshold_found_fc [CHANNELS];
  real search_low [CHANNELS];
  real search_high [CHANNELS];
  bit bracketed [CHANNELS];

  task automatic strike_all();
    for (int c = 0; c < CHANNELS; c++) begin
      charge_pc[c] = strike_fc[c] * 1.0e-3;
      hit_count[c] = 0;
    end
    strike = '1;
    #5.0;
    strike = '0;
    #(STRIKE_GAP_NS - 5.0);
  endtask

  // bisection on the charge, for every channel at once
  task automatic find_thresholds(input string when);
    for (int c = 0; c < CHANNELS; c++) begin
      search_low[c] = 0.0;
      search_high[c] = SEARCH_MAX_FC;
      strike_fc[c] = SEARCH_MAX_FC;
    end
    strike_all();
    for (int c = 0; c < CHANNELS; c++) begin
      bracketed[c] = hit_count[c] > 0;
      check(bracketed[c], $sformatf("%s: channel %0d gives no hit at %0.1f fC", when, c, SEARCH_MAX_FC));
    end
    repeat (SEARCH_STEPS) begin
      for (int c = 0; c < CHANNELS; c++) strike_fc[c] = 0.5 * (search_low[c] + search_high[c]);
      strike_all();
      for (int c = 0; c < CHANNELS; c++)
        if (hit_count[c] > 0) search_high[c] = strike_fc[c];
        else search_low[c] = strike_fc[c];
    end
    for (int c = 0; c < CHANNELS; c++)
      threshold_found_fc[c] = bracketed[c] ? 0.5 * (search_low[c] + search_high[c]) : -1.0;
  endtask

  // reset
  task automatic reset_test();
    #1.0 rst_n = 1'b0;
    #50.0 count_unknowns("in reset, clock stopped");
    clock_on = 1'b1;
    #100.0 count_unknowns("in reset, clock running");
    #3.7 rst_n = 1'b1;
    #200.0 count_unknowns("after reset");
  endtask

  // readback
  task automatic readback_test();
    logic [31:0] received;
    int unsigned seed;

    // one bit set in every channel, a different one in each
    for (int b = 0; b < 6; b++) begin
      for (int c = 0; c < CHANNELS; c++) write_channel(c, 6'(1 << ((b + c) % 6)), $sformatf("walking bit %0d", b));
      check_outputs($sformatf("walking bit %0d", b));
    end

    // one bit clear in every channel
    for (int b = 0; b < 6; b++) begin
      for (int c = 0; c < CHANNELS; c++) write_channel(c, ~6'(1 << ((b + c) % 6)), $sformatf("walking zero %0d", b));
      check_outputs($sformatf("walking zero %0d", b));
    end

    // fixed-seed words
    seed = 32'd2026;
    repeat (2) begin
      for (int c = 0; c < CHANNELS; c++) begin
        seed = seed * 32'd1103515245 + 32'd12345;
        write_channel(c, seed[21:16], "fixed-seed words");
      end
      check_outputs("fixed-seed words");
    end
    read_all("fixed-seed words");

    // addresses past the last channel: writes ignored, reads zero
    for (int a = CHANNELS; a < 128; a += 41) begin
      spi_frame(32'({1'b1, 7'(a), 8'h3f}), 16, received);
      check(received[7:0] === 8'h00, $sformatf("write to address %0d returns %02h", a, received[7:0]));
      spi_frame(32'({1'b0, 7'(a), 8'h00}), 16, received);
      check(received[7:0] === 8'h00, $sformatf("address %0d reads %02h", a, received[7:0]));
    end
    check_outputs("after writes past the last channel");

    // Frames of 15 and 17 bits are dropped. Their last 16 bits, with the last
    // bit of the frame before, would make valid writes.
    spi_frame(32'({1'b0, 7'd0, 8'h01}), 16, received);
    spi_frame(32'({7'd1, 2'b00, ~expected_word[1]}), 15, received);
    spi_frame(32'({2'b11, 7'd2, 2'b00, ~expected_word[2]}), 17, received);
    read_all("after short and long frames");
    read_all("after reads");
  endtask

  // masks
  task automatic mask_test();
    foreach (strike_fc[c]) strike_fc[c] = MASK_CHARGE_PC * 1.0e3;
    for (int masked = -1; masked <= CHANNELS; masked++) begin
      for (int c = 0; c < CHANNELS; c++)
        write_channel(c, {c == masked || masked == CHANNELS, 5'd16}, $sformatf("mask pattern %0d", masked));
      strike_all();
      for (int c = 0; c < CHANNELS; c++) begin
        int expected;
        expected = (c == masked || masked == CHANNELS) ? 0 : 1;
        check(hit_count[c] == expected,
              $sformatf("mask pattern %0d: channel %0d gave %0d hits, expected %0d",
                        masked, c, hit_count[c], expected));
      end
    end
  endtask

  // trim steps
  // Trim codes, one per configuration and rotated over the channels. 9 and 20
  // are not palindromes, so a reversed trim bus shows.
  localparam int TRIMS = 7;

  function automatic logic [4:0] trim_code(input int k);
    case (k)
      0: return 5'd16;
      1: return 5'd17;
      2: return 5'd15;
      3: return 5'd20;
      4: return 5'd9;
      5: return 5'd31;
      default: return 5'd0;
    endcase
  endfunction

  // A trim code must give the same charge threshold as trim 16 with the
  // setting moved by the code's steps, within the search's resolution, which
  // catches a code off by one anywhere. Its step in charge against trim 16
  // must also be 0.5 fC within 10 %. The charge threshold moves slightly more
  // than the static one (about 1 % with the model's first parameters), because
  // the comparator's poles lower the peak that it sees, and a refit with a
  // slower comparator may add a few percent.
  task automatic trim_test();
    real trimmed_fc [TRIMS][CHANNELS];
    real moved_fc [TRIMS][CHANNELS];
    real steps;
    real step_fc;
    int k;

    for (int j = 0; j < TRIMS; j++) begin
      for (int c = 0; c < CHANNELS; c++) begin
        threshold_v[c] = THRESHOLD_V;
        write_channel(c, {1'b0, trim_code((j + c) % TRIMS)}, $sformatf("trim configuration %0d", j));
      end
      find_thresholds($sformatf("trim configuration %0d", j));
      for (int c = 0; c < CHANNELS; c++) trimmed_fc[(j + c) % TRIMS][c] = threshold_found_fc[c];
    end

    for (int j = 0; j < TRIMS; j++) begin
      for (int c = 0; c < CHANNELS; c++) begin
        k = (j + c) % TRIMS;
        steps = $itor(trim_code(k)) - 16.0;
        threshold_v[c] = THRESHOLD_V + steps * TRIM_STEP_FC * SETTING_V_PER_FC;
        write_channel(c, {1'b0, 5'd16}, $sformatf("moved setting %0d", j));
      end
      find_thresholds($sformatf("moved setting %0d", j));
      for (int c = 0; c < CHANNELS; c++) moved_fc[(j + c) % TRIMS][c] = threshold_found_fc[c];
    end
    foreach (threshold_v[c]) threshold_v[c] = THRESHOLD_V;

    for (int c = 0; c < CHANNELS; c++)
      for (k = 0; k < TRIMS; k++) begin
        $display("INFO channel %0d trim %0d: threshold %0.3f fC, with the setting moved instead %0.3f fC",
                 c, trim_code(k), trimmed_fc[k][c], moved_fc[k][c]);
        check(trimmed_fc[k][c] > 0.0 && moved_fc[k][c] > 0.0
              && trimmed_fc[k][c] - moved_fc[k][c] <= SEARCH_TOLERANCE_FC
              && moved_fc[k][c] - trimmed_fc[k][c] <= SEARCH_TOLERANCE_FC,
              $sformatf("channel %0d trim %0d gives %0.3f fC, the moved setting %0.3f fC",
                        c, trim_code(k), trimmed_fc[k][c], moved_fc[k][c]));

        // step in charge against the same channel at trim 16
        if (trim_code(k) != 5'd16) begin
          steps = $itor(trim_code(k)) - 16.0;
          step_fc = (trimmed_fc[k][c] - trimmed_fc[0][c]) / steps;
          check(trimmed_fc[k][c] > 0.0 && trimmed_fc[0][c] > 0.0
                && step_fc >= TRIM_STEP_FC * (1.0 - STEP_TOLERANCE)
                && step_fc <= TRIM_STEP_FC * (1.0 + STEP_TOLERANCE),
                $sformatf("channel %0d trim %0d moves the threshold by %0.4f fC a step",
                          c, trim_code(k), step_fc));
        end
      end
    $display("RESULT threshold_fc %0.4f", trimmed_fc[0][0]);
    $display("RESULT trim_step_fc %0.4f", trimmed_fc[1][0] - trimmed_fc[0][0]);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    foreach (charge_pc[c]) charge_pc[c] = 0.0;
    foreach (threshold_v[c]) threshold_v[c] = THRESHOLD_V;
    foreach (hit_count[c]) hit_count[c] = 0;
    foreach (expected_word[c]) expected_word[c] = RESET_WORD;

    reset_test();
    read_all("after reset");
    readback_test();
    mask_test();
    trim_test();

    // reset again with other values written
    for (int c = 0; c < CHANNELS; c++) write_channel(c, 6'(6'h21 + c), "before a second reset");
    #13.1 rst_n = 1'b0;
    foreach (expected_word[c]) expected_word[c] = RESET_WORD;
    #40.0 count_unknowns("in a second reset");
    check_outputs("in a second reset");
    #3.3 rst_n = 1'b1;
    #200.0 count_unknowns("after a second reset");
    read_all("after a second reset");

    $display("RESULT reset_unknowns %0d", reset_unknowns);
    $display("RESULT failures %0d checks %0d", failures, checks);
    $finish;
  end

endmodule
