// ------------------------------------------------------------------
// hardix_offset_cal.sv  Sampler trim by successive approximation
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_offset_cal #(
  parameter int LANES          = 9,
  parameter int SETTLE_WORDS   = 10,   // divider middle node, 61 ns to 1 mV at slow_cold
  parameter int PIPELINE_WORDS = 6,    // sampler to FIFO output
  parameter int STATIC_WORDS   = 16,
  parameter int STATIC_LIMIT   = 512   // words allowed for the far end to go static
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic                        halt,

  input  logic [LANES-1:0][7:0]       word,
  input  logic                        word_valid,

  output logic                        cal_enable,
  output logic [LANES-1:0][1:0][5:0]  trim,        // [lane][0 rise, 1 fall]
  output logic                        busy,
  output logic                        done,
  output logic                        not_static,
  output logic                        out_of_range,
  output logic [2*LANES-1:0]          range_mask
);

  // Trim codes are sign and magnitude. Bit 5 set raises the sampler's
  // threshold, which lowers the share of ones in its votes.
  localparam int WAIT_WORDS = SETTLE_WORDS + PIPELINE_WORDS;
  localparam int SAMPLERS   = 2 * LANES;

  typedef enum logic [2:0] {IDLE, STATIC, SETTLE, VOTE, DECIDE, FINISH} state_t;

  state_t                 state;
  logic [2:0]             step;           // 0 sign, 1 to 5 magnitude bits 4 to 0
  logic [9:0]             wait_count;
  logic [1:0]             vote_words;
  logic [4:0]             static_run;
  logic [LANES-1:0][7:0]  last_word;
  logic                   constant;
  logic [SAMPLERS-1:0]    full_scale;

  assign busy = state != IDLE;

  // ----------------------------------------------------------------
  // Static check
  // ----------------------------------------------------------------
  logic [LANES-1:0] lane_constant;

  for (genvar lane = 0; lane < LANES; lane++) begin : still
    assign lane_constant[lane] = (word[lane] == 8'h00 || word[lane] == 8'hff) &&
                                 word[lane] == last_word[lane];
  end

  assign constant = &lane_constant;

  // ----------------------------------------------------------------
  // Samplers
  // ----------------------------------------------------------------
  // The 1:4 tree puts sampler F's bit first in each pair, so at
  // rotation zero sampler F's votes sit in the even bits of a word and
  // sampler R's in the odd bits, four of each a word. A kept bit
  // means the votes still lean the way they did at code zero, so the
  // trim has not yet crossed the offset.
  for (genvar s = 0; s < SAMPLERS; s++) begin : samplers
    logic [4:0] ones;
    logic       sign;
    logic       high;
    logic [7:0] votes;

    assign votes = word[s / 2];
    assign high  = ones >= 5'd8;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        ones             <= '0;
        sign             <= 1'b0;
        trim[s/2][s%2]   <= '0;
      end else begin
        if (state == STATIC && static_run == 5'(STATIC_WORDS))
          trim[s/2][s%2] <= '0;
        if (state == SETTLE)
          ones <= '0;
        else if (state == VOTE && word_valid)
          ones <= ones + 5'(votes[1 - s % 2]) + 5'(votes[3 - s % 2])
                       + 5'(votes[5 - s % 2]) + 5'(votes[7 - s % 2]);
        if (state == DECIDE) begin
          if (step == 3'd0) begin
            sign           <= high;
            trim[s/2][s%2] <= {high, 5'b10000};
          end else begin
            if (high != sign)
              trim[s/2][s%2][5 - step] <= 1'b0;
            if (step != 3'd5)
              trim[s/2][s%2][4 - step] <= 1'b1;
          end
        end
      end

    // Full magnitude is reached only when even the last trial left the
    // votes on their first side, so the offset lies beyond either end.
    assign full_scale[s] = trim[s/2][s%2][4:0] == 5'h1f;
  end

  // ----------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      step         <= '0;
      wait_count   <= '0;
      vote_words   <= '0;
      static_run   <= '0;
      last_word    <= '0;
      cal_enable   <= 1'b0;
      done         <= 1'b0;
      not_static   <= 1'b0;
      out_of_range <= 1'b0;
      range_mask   <= '0;
    end else begin
      done <= 1'b0;

      if (halt && state != IDLE) begin
        state      <= IDLE;
        cal_enable <= 1'b0;
      end else
        case (state)
          IDLE:
            if (start) begin
              state        <= STATIC;
              wait_count   <= '0;
              static_run   <= '0;
              not_static   <= 1'b0;
              out_of_range <= 1'b0;
              range_mask   <= '0;
            end

          STATIC: begin
            wait_count <= wait_count + 1'b1;
            if (word_valid) begin
              last_word  <= word;
              static_run <= constant ? static_run + 1'b1 : 5'd0;
            end
            if (static_run == 5'(STATIC_WORDS)) begin
              state      <= SETTLE;
              cal_enable <= 1'b1;
              step       <= '0;
              wait_count <= '0;
            end else if (wait_count == 10'(STATIC_LIMIT - 1)) begin
              state      <= IDLE;
              not_static <= 1'b1;
              done       <= 1'b1;
            end
          end

          SETTLE: begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == 10'(WAIT_WORDS - 1)) begin
              state      <= VOTE;
              vote_words <= '0;
            end
          end

          VOTE:
            if (word_valid) begin
              vote_words <= vote_words + 1'b1;
              if (vote_words == 2'd3)
                state <= DECIDE;
            end

          DECIDE: begin
            wait_count <= '0;
            if (step == 3'd5)
              state <= FINISH;
            else begin
              state <= SETTLE;
              step  <= step + 1'b1;
            end
          end

          FINISH: begin
            range_mask   <= full_scale;
            out_of_range <= |full_scale;
            cal_enable   <= 1'b0;
            done         <= 1'b1;
            state        <= IDLE;
          end

          default: state <= IDLE;
        endcase
    end

endmodule
