// ------------------------------------------------------------------
// hardix_strobe_decoder.sv  Strobe code to the delay line's wires
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_strobe_decoder (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [6:0]   code,
  output logic [126:0] units          // unit k+1 on bit k
);

  // The wires are registered so that a one-unit code step changes
  // exactly one of them, once, and no decoder glitch reaches a unit
  // switch while the strobe runs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      units <= '0;
    else
      for (int unit = 0; unit < 127; unit++)
        units[unit] <= code > 7'(unit);

endmodule
