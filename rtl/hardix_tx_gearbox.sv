// ------------------------------------------------------------------
// hardix_tx_gearbox.sv  Byte transmit gearbox, 8 to 4 bits
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_tx_gearbox #(
  parameter int LANES = 9
) (
  input  logic                  clk300,
  input  logic                  rst,
  input  logic [LANES-1:0][7:0] word,        // word[lane][0] leaves first
  output logic                  word_ready,  // word is taken on the next edge
  output logic [LANES-1:0][3:0] d            // serializer d0..d3, d0 first
);

  // The 150 MHz word clock is an enable on alternate clk300 cycles so the
  // gearbox and its word source share the TX toggle's clock. Reset is
  // asynchronous because clk300 stands still while the TX toggle is held
  // in reset.
  logic phase;

  assign word_ready = ~phase;

  // ----------------------------------------------------------------
  // Word divider
  // ----------------------------------------------------------------
  always_ff @(posedge clk300 or posedge rst)
    if (rst)
      phase <= 1'b0;
    else
      phase <= ~phase;

  // ----------------------------------------------------------------
  // Lanes
  // ----------------------------------------------------------------
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [3:0] upper;

    always_ff @(posedge clk300 or posedge rst)
      if (rst) begin
        upper   <= '0;
        d[lane] <= '0;
      end else if (phase) begin
        d[lane] <= upper;
      end else begin
        d[lane] <= word[lane][3:0];
        upper   <= word[lane][7:4];
      end
  end

endmodule
