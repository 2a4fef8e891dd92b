// Configuration register of the four-channel macro: a 5-bit threshold trim
// (offset binary, 16 = no trim) and a mask bit for each channel. It is written
// and read over SPI mode 0 frames of 16 bits, which are sampled on the system
// clock, so the macro has one clock domain. A write takes effect when chip
// select rises after exactly 16 bits, and the data byte of every frame returns
// the addressed register as it stood when the command byte was complete.

module gasdpet_config #(
  parameter int CHANNELS = 4
) (
  input  logic                     clk,
  input  logic                     rst_n,

  input  logic                     spi_sck,
  input  logic                     spi_csn,
  input  logic                     spi_mosi,
  output logic                     spi_miso,

  output logic [CHANNELS-1:0][4:0] trim,
  output logic [CHANNELS-1:0]      mask
);

  localparam logic [4:0] TRIM_NONE = 5'd16;
  localparam int         FRAME_BITS = 16;

  // reset: asserted at once, released on clk
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // serial lines into the clock domain
  // Stage 0 may go metastable, stage 1 is the synchronised value and stage 2
  // its previous sample, for the edges.
  logic [2:0] sck_sync;
  logic [2:0] csn_sync;
  logic [1:0] mosi_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sck_sync  <= '0;
      csn_sync  <= '1;
      mosi_sync <= '0;
    end else begin
      sck_sync  <= {sck_sync[1:0], spi_sck};
      csn_sync  <= {csn_sync[1:0], spi_csn};
      mosi_sync <= {mosi_sync[0], spi_mosi};
    end

  logic selected, sck_rise, sck_fall, frame_end;

  assign selected  = !csn_sync[1];
  assign sck_rise  =  sck_sync[1] && !sck_sync[2];
  assign sck_fall  = !sck_sync[1] &&  sck_sync[2];
  assign frame_end =  csn_sync[1] && !csn_sync[2];

  // frame shifter and bit count
  // The count stops at FRAME_BITS + 1, so a longer frame is never taken for
  // a whole one.
  logic [FRAME_BITS-1:0] frame;
  logic [4:0]            bit_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      frame     <= '0;
      bit_count <= '0;
    end else if (!selected) begin
      bit_count <= '0;
    end else if (sck_rise) begin
      frame <= {frame[FRAME_BITS-2:0], mosi_sync[1]};
      if (bit_count != 5'(FRAME_BITS + 1)) bit_count <= bit_count + 5'd1;
    end

  // register file
  // Addresses from CHANNELS up match no channel, so their writes are dropped
  // and their reads return zero.
  logic [6:0] command_address, write_address;
  logic       write_commit;
  logic [7:0] command_word;

  assign command_address = frame[6:0];
  assign write_address   = frame[14:8];
  assign write_commit    = frame_end && bit_count == 5'(FRAME_BITS) && frame[15];

  always_comb begin
    command_word = '0;
    for (int c = 0; c < CHANNELS; c++)
      if (command_address == 7'(c))
        command_word = {2'b00, mask[c], trim[c]};
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      for (int c = 0; c < CHANNELS; c++) begin
        trim[c] <= TRIM_NONE;
        mask[c] <= 1'b0;
      end
    end else if (write_commit) begin
      for (int c = 0; c < CHANNELS; c++)
        if (write_address == 7'(c)) begin
          trim[c] <= frame[4:0];
          mask[c] <= frame[5];
        end
    end

  // readback
  // The word is loaded for as long as the command byte stands complete, and
  // shifted on the falling edges from the ninth on, so its MSB is already on
  // the line at the ninth rising edge.
  logic [7:0] readback;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      readback <= '0;
    else if (!selected)
      readback <= '0;
    else if (bit_count == 5'd8)
      readback <= command_word;
    else if (sck_fall && bit_count > 5'd8)
      readback <= {readback[6:0], 1'b0};

  assign spi_miso = readback[7];

endmodule
