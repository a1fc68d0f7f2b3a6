// ------------------------------------------------------------------
// hardix_dbi.sv  Transition-limiting bus inversion of one byte
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_dbi (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            enable,

  // encoder, one word of eight beats as data[lane][beat], beat 0 first
  input  logic            advance,
  input  logic [7:0][7:0] data,
  output logic [8:0][7:0] coded,     // lane 8 is the DBI wire

  // decoder
  input  logic [8:0][7:0] received,  // lane 8 is the DBI wire
  output logic [7:0][7:0] decoded
);

  // ----------------------------------------------------------------
  // Encoder
  // ----------------------------------------------------------------
  // Inverting the previous beat turns t toggles into 8 - t, so beat k
  // is inverted when t > 4 after a plain beat and when t < 4 after an
  // inverted one. The toggle counts do not depend on the decisions, and
  // only a one-bit chain runs through the word.
  logic [7:0]      last_sent;
  logic [7:0][7:0] beat;
  logic [7:0][3:0] toggles;
  logic [7:0]      invert;

  function automatic logic [3:0] count_ones(input logic [7:0] value);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 8; i++)
      count = count + 4'(value[i]);
    return count;
  endfunction

  for (genvar k = 0; k < 8; k++) begin : beats
    for (genvar lane = 0; lane < 8; lane++) begin : lanes
      assign beat[k][lane]  = data[lane][k];
      assign coded[lane][k] = data[lane][k] ^ invert[k];
    end
    if (k == 0) begin : first
      assign toggles[k] = count_ones(last_sent ^ beat[k]);
    end else begin : later
      assign toggles[k] = count_ones(beat[k-1] ^ beat[k]);
    end
  end

  assign coded[8] = invert;

  // The chain of decisions does not depend on the enable, which clears
  // them only at its end, so the enable's path is one gate long.
  logic [7:0] decision;

  always_comb begin : decide
    logic previous;
    previous = 1'b0;
    for (int k = 0; k < 8; k++) begin
      if (k == 0 || !previous)
        decision[k] = toggles[k] > 4'd4;
      else
        decision[k] = toggles[k] < 4'd4;
      previous = decision[k];
    end
  end

  assign invert = enable ? decision : 8'h00;

  // last_sent holds the beat as sent, so it is already inverted where
  // the decision said so and beat 0 compares against it directly.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      last_sent <= '0;
    else if (advance)
      last_sent <= invert[7] ? ~beat[7] : beat[7];

  // ----------------------------------------------------------------
  // Decoder
  // ----------------------------------------------------------------
  for (genvar lane = 0; lane < 8; lane++) begin : decode
    assign decoded[lane] = received[lane] ^ (enable ? received[8] : 8'h00);
  end

endmodule
