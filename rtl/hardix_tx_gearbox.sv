// ------------------------------------------------------------------
// hardix_tx_gearbox.sv  Byte transmit gearbox, 8 to 4 bits
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_tx_gearbox #(
  parameter int         LANES  = 9,
  parameter int         BYTE   = 0,      // sets the PRBS seeds
  parameter logic [7:0] MARKER = 8'h0f
) (
  input  logic                  clk300,
  input  logic                  rst,
  input  logic [1:0]            pattern,     // data, static, PRBS7, framing
  input  logic [LANES-1:0][7:0] word,        // word[lane][0] leaves first
  output logic                  word_ready,  // word is taken on the next edge
  output logic [LANES-1:0][3:0] d            // serializer d0..d3, d0 first
);

  // The 150 MHz word clock is an enable on alternate clk300 cycles so the
  // gearbox and its word source share the TX toggle's clock. Reset is
  // asynchronous because clk300 stands still while the TX toggle is held
  // in reset.
  logic                  phase;
  logic [2:0]            frame;
  logic [LANES-1:0][7:0] source;

  assign word_ready = ~phase;

  // ----------------------------------------------------------------
  // Word divider and frame count
  // ----------------------------------------------------------------
  always_ff @(posedge clk300 or posedge rst)
    if (rst) begin
      phase <= 1'b0;
      frame <= '0;
    end else begin
      phase <= ~phase;
      if (word_ready)
        frame <= frame + 1'b1;
    end

  // ----------------------------------------------------------------
  // Lanes
  // ----------------------------------------------------------------
  // Training patterns: static zeros, PRBS7 with its own seed on every
  // wire, and a frame of eight words that opens with the marker.
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [3:0] upper;
    logic [7:0] prbs;

    hardix_prbs #(
      .RESET_SEED (7'((BYTE * LANES + lane) * 11 % 127 + 1))
    ) generator (
      .clk         (clk300),
      .rst_n       (~rst),
      .seed_load   (1'b0),
      .seed        ('0),
      .advance     (word_ready && pattern == 2'd2),
      .pattern     (prbs),
      .blank       (1'b0),
      .check_valid (1'b0),
      .check_word  ('0),
      .counting    (1'b0),
      .errors      (),
      .words       (),
      .ones        ()
    );

    always_comb
      case (pattern)
        2'd0:    source[lane] = word[lane];
        2'd1:    source[lane] = 8'h00;
        2'd2:    source[lane] = prbs;
        default: source[lane] = frame == '0 ? MARKER : 8'h00;
      endcase

    always_ff @(posedge clk300 or posedge rst)
      if (rst) begin
        upper   <= '0;
        d[lane] <= '0;
      end else if (phase) begin
        d[lane] <= upper;
      end else begin
        d[lane] <= source[lane][3:0];
        upper   <= source[lane][7:4];
      end
  end

endmodule
