// ------------------------------------------------------------------
// hardix_rx_gearbox.sv  Byte receive gearbox, 4 to 8 bits
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_rx_gearbox #(
  parameter int LANES = 9
) (
  input  logic                  clk300,
  input  logic                  rst,
  input  logic [2:0]            rotation,    // word starts this many bits later
  input  logic [LANES-1:0][3:0] q,           // q[lane][0] is the earliest bit
  output logic [LANES-1:0][7:0] word,        // word[lane][0] is the earliest bit
  output logic                  word_valid
);

  // The 150 MHz word clock is an enable on alternate clk300 cycles, not a
  // divided clock, so the gearbox stays in one clock domain with no
  // generated clock to balance. Reset is asynchronous because the byte
  // toggle holds clk300 still while it is in reset, and it must be released
  // before the toggle's first clk300 edge so that every lane of the byte
  // takes the same word boundary.
  logic       phase;
  logic [2:0] rotation_held;

  // ----------------------------------------------------------------
  // Word divider
  // ----------------------------------------------------------------
  // Rotation is quasi-static. A change can spoil the word that straddles
  // it, which the checker blanking after every alignment step covers.
  always_ff @(posedge clk300 or posedge rst)
    if (rst) begin
      phase         <= 1'b0;
      rotation_held <= '0;
      word_valid    <= 1'b0;
    end else begin
      phase         <= ~phase;
      rotation_held <= rotation;
      word_valid    <= phase;
    end

  // ----------------------------------------------------------------
  // Lanes
  // ----------------------------------------------------------------
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [3:0]  capture;
    logic [11:0] older;
    logic [15:0] window;

    assign window = {capture, older};

    always_ff @(posedge clk300 or posedge rst)
      if (rst) begin
        capture    <= '0;
        older      <= '0;
        word[lane] <= '0;
      end else begin
        capture <= q[lane];
        older   <= {capture, older[11:4]};
        if (phase)
          word[lane] <= window[rotation_held +: 8];
      end
  end

endmodule
