// ------------------------------------------------------------------
// hardix_prbs.sv  PRBS7 word generator and self-synchronising checker
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_prbs #(
  parameter logic [6:0] RESET_SEED = 7'h01,
  parameter int         COUNT_BITS = 16     // width of the three counts, 4 to 16
) (
  input  logic        clk,
  input  logic        rst_n,

  // generator
  input  logic        seed_load,
  input  logic [6:0]  seed,
  input  logic        advance,
  output logic [7:0]  pattern,     // pattern[0] is sent first

  // checker
  input  logic        blank,       // clears the counts, refills the history
  input  logic        check_valid,
  input  logic [7:0]  check_word,  // check_word[0] arrived first
  input  logic        counting,    // counts only while set
  output logic [15:0] errors,      // bit errors, saturating
  output logic [15:0] words,       // valid words counted, saturating
  output logic [15:0] ones         // ones among the counted bits, saturating
);

  // x^7 + x^6 + 1, newest bit in bit 0 of the state
  function automatic logic [14:0] prbs_step(input logic [6:0] from);
    logic [7:0] value;
    for (int i = 0; i < 8; i++) begin
      value[i] = from[6] ^ from[5];
      from     = {from[5:0], value[i]};
    end
    return {from, value};
  endfunction

  // ----------------------------------------------------------------
  // Generator
  // ----------------------------------------------------------------
  logic [6:0]  state;
  logic [14:0] next;

  assign next    = prbs_step(state);
  assign pattern = next[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= RESET_SEED;
    else if (seed_load)
      state <= (seed == '0) ? 7'h01 : seed;
    else if (advance)
      state <= next[14:8];

  // ----------------------------------------------------------------
  // Checker
  // ----------------------------------------------------------------
  // Each bit is predicted from the seven received before it, so the
  // checker locks to any rotation of the sequence once the history holds
  // one clean word.
  logic [6:0] history;
  logic [6:0] history_next;
  logic [7:0] mismatch;
  logic [3:0] mismatch_count;
  logic [3:0] ones_count;
  logic       filled;

  always_comb begin : predict
    logic [6:0] shift;
    shift          = history;
    mismatch_count = '0;
    ones_count     = '0;
    for (int i = 0; i < 8; i++) begin
      mismatch[i]    = check_word[i] ^ shift[6] ^ shift[5];
      mismatch_count = mismatch_count + 4'(mismatch[i]);
      ones_count     = ones_count + 4'(check_word[i]);
      shift          = {shift[5:0], check_word[i]};
    end
    history_next = shift;
  end

  // A user that blanks the counts within a known number of words gives
  // them only the bits that number needs; each count saturates at the
  // top value of its width and is read zero-extended.
  localparam int           N   = COUNT_BITS;
  localparam logic [N-1:0] TOP = '1;
  logic [N-1:0] error_count, word_count, one_count;

  assign errors = 16'(error_count);
  assign words  = 16'(word_count);
  assign ones   = 16'(one_count);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      filled      <= 1'b0;
      error_count <= '0;
      word_count  <= '0;
      one_count   <= '0;
    end else if (blank) begin
      filled      <= 1'b0;
      error_count <= '0;
      word_count  <= '0;
      one_count   <= '0;
    end else if (check_valid) begin
      history <= history_next;
      filled  <= 1'b1;
      if (filled && counting) begin
        error_count <= (error_count > TOP - N'(mismatch_count)) ? TOP
                                                                : error_count + N'(mismatch_count);
        word_count  <= (word_count == TOP) ? word_count : word_count + N'(1);
        one_count   <= (one_count > TOP - N'(8)) ? TOP : one_count + N'(ones_count);
      end
    end

endmodule
