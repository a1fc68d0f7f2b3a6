// ------------------------------------------------------------------
// hardix_eye_train.sv  Strobe code search of one byte
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_eye_train #(
  parameter int WIRES       = 9,
  parameter int STEP        = 2,     // codes a coarse step, under the narrowest crossing
  parameter int RESET_WORDS = 2,
  parameter int BLANK_WORDS = 8,
  parameter int COUNT_WORDS = 32,
  parameter int ONES_LOW    = 64,    // of 256 bits, a quarter
  parameter int ONES_HIGH   = 192    // three quarters
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  halt,

  // command
  input  logic                  start,
  input  logic [1:0]            command,
  input  logic [6:0]            target_code,
  input  logic [6:0]            low_start,
  input  logic [6:0]            high_start,
  input  logic                  high_first,   // fine search of the high edge first
  output logic                  busy,
  output logic                  done,
  output logic                  found,
  output logic                  cut,          // fine search ran into code 0
  output logic [6:0]            edge_low,
  output logic [6:0]            edge_high,
  output logic [15:0]           probes,

  // byte
  input  logic [WIRES-1:0][7:0] word,
  input  logic                  word_valid,
  output logic [6:0]            code,
  output logic                  byte_reset
);

  localparam logic [1:0] SWEEP = 2'd0;  // least-delay whole window
  localparam logic [1:0] EDGES = 2'd1;  // fine search from two edges
  localparam logic [1:0] CHECK = 2'd2;  // one code
  localparam logic [1:0] MOVE  = 2'd3;  // walk and resynchronise only

  typedef enum logic [2:0] {IDLE, WALK, RESYNC, BLANK, COUNT, JUDGE} state_t;
  typedef enum logic [2:0] {COARSE, BISECT_LOW, BISECT_HIGH, STEP_LOW, STEP_HIGH} stage_t;

  state_t     state;
  stage_t     stage;
  logic [1:0] mode;
  logic [6:0] target;
  localparam int LAST = 128 / STEP;     // coarse position of code 127

  logic [6:0] index;
  logic [6:0] run_start;
  logic       in_run;
  logic       first;
  logic       downward;
  logic       high_leads;
  logic [6:0] low_pass, low_fail, high_pass, high_fail;
  logic [3:0] wait_count;

  function automatic logic [6:0] coarse_code(input logic [6:0] position);
    return position == 7'(LAST) ? 7'd127 : 7'(position * STEP);
  endfunction

  function automatic logic [6:0] middle(input logic [6:0] low, input logic [6:0] high);
    return 7'((8'(low) + 8'(high)) >> 1);
  endfunction

  // ----------------------------------------------------------------
  // Checkers
  // ----------------------------------------------------------------
  logic                    blank;
  logic                    counting;
  logic [WIRES-1:0][15:0]  errors, words, ones;
  logic                    counts_pass, pass;

  assign blank    = state == RESYNC;
  assign counting = state == COUNT && words[0] != 16'(COUNT_WORDS);

  // The counts are blanked before every probe and stop at COUNT_WORDS
  // words, so none passes 8 * COUNT_WORDS: the checkers keep only the
  // bits that bound needs.
  localparam int COUNT_BITS = $clog2(8 * COUNT_WORDS + 1);

  for (genvar lane = 0; lane < WIRES; lane++) begin : checkers
    hardix_prbs #(
      .COUNT_BITS (COUNT_BITS)
    ) prbs_check (
      .clk         (clk),
      .rst_n       (rst_n),
      .seed_load   (1'b0),
      .seed        ('0),
      .advance     (1'b0),
      .pattern     (),
      .blank       (blank),
      .check_valid (word_valid),
      .check_word  (word[lane]),
      .counting    (counting),
      .errors      (errors[lane]),
      .words       (words[lane]),
      .ones        (ones[lane])
    );
  end

  // A stuck lane passes the PRBS check, so every lane must also carry a
  // plausible share of ones.
  always_comb begin
    counts_pass = 1'b1;
    for (int lane = 0; lane < WIRES; lane++)
      if (errors[lane] != '0 || words[lane] != 16'(COUNT_WORDS) ||
          ones[lane] < 16'(ONES_LOW) || ones[lane] > 16'(ONES_HIGH))
        counts_pass = 1'b0;
  end

  // The verdict is read only in JUDGE, which follows the COUNT word that
  // stopped the counts, so the counts are those of the word before and
  // the verdict can be taken there, a word ahead of its decisions.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pass <= 1'b0;
    else
      pass <= counts_pass;

  // ----------------------------------------------------------------
  // Probe and search
  // ----------------------------------------------------------------
  // The code walks one unit a word, and only a code that is measured is
  // followed by a resynchronisation of the byte and a blanked checker.
  assign busy       = state != IDLE;
  assign byte_reset = state == RESYNC;

  // brackets of the two edges after the probe just judged
  logic [6:0] low_passing, low_failing, high_passing, high_failing;

  assign low_passing  = pass ? code : low_pass;
  assign low_failing  = pass ? low_fail : code;
  assign high_passing = pass ? code : high_pass;
  assign high_failing = pass ? high_fail : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      stage      <= COARSE;
      mode       <= SWEEP;
      target     <= '0;
      code       <= '0;
      index      <= '0;
      run_start  <= '0;
      in_run     <= 1'b0;
      first      <= 1'b0;
      downward   <= 1'b0;
      high_leads <= 1'b0;
      low_pass   <= '0;
      low_fail   <= '0;
      high_pass  <= '0;
      high_fail  <= '0;
      wait_count <= '0;
      done       <= 1'b0;
      found      <= 1'b0;
      cut        <= 1'b0;
      edge_low   <= '0;
      edge_high  <= '0;
      probes     <= '0;
    end else begin
      done <= 1'b0;

      if (halt)
        state <= IDLE;
      else
        case (state)
          IDLE:
            if (start) begin
              mode   <= command;
              found  <= 1'b0;
              cut    <= 1'b0;
              state  <= WALK;
              first  <= 1'b1;
              probes <= '0;
              case (command)
                SWEEP: begin
                  stage  <= COARSE;
                  index  <= '0;
                  in_run <= 1'b0;
                  target <= '0;
                end
                EDGES: begin
                  high_leads <= high_first;
                  target     <= high_first ? high_start : low_start;
                  if (high_first)
                    stage <= STEP_HIGH;
                  else
                    stage <= STEP_LOW;
                end
                default: target <= target_code;
              endcase
            end

          WALK:
            if (code < target)
              code <= code + 1'b1;
            else if (code > target)
              code <= code - 1'b1;
            else begin
              state      <= RESYNC;
              wait_count <= '0;
            end

          RESYNC: begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == 4'(RESET_WORDS - 1)) begin
              wait_count <= '0;
              if (mode == MOVE) begin
                state <= IDLE;
                found <= 1'b1;
                done  <= 1'b1;
              end else
                state <= BLANK;
            end
          end

          BLANK:
            if (word_valid) begin
              wait_count <= wait_count + 1'b1;
              if (wait_count == 4'(BLANK_WORDS - 1))
                state <= COUNT;
            end

          COUNT:
            if (words[0] == 16'(COUNT_WORDS))
              state <= JUDGE;

          JUDGE: begin
            probes <= probes + 1'b1;
            first  <= 1'b0;
            state  <= WALK;

            if (mode == CHECK) begin
              state <= IDLE;
              found <= pass;
              done  <= 1'b1;
            end else
              case (stage)
                // Coarse steps up the line until a passing run ends in a
                // fail. A run that began at code 0 is cut and skipped, and
                // one still passing at code 127 is cut too.
                COARSE: begin
                  if (pass && !in_run) begin
                    in_run    <= 1'b1;
                    run_start <= index;
                  end
                  if (!pass && in_run && run_start != '0) begin
                    stage     <= BISECT_LOW;
                    low_pass  <= coarse_code(run_start);
                    low_fail  <= coarse_code(run_start - 1'b1);
                    high_pass <= coarse_code(index - 1'b1);
                    high_fail <= code;
                    target    <= middle(coarse_code(run_start), coarse_code(run_start - 1'b1));
                  end else if (index == 7'(LAST)) begin
                    state <= IDLE;
                    done  <= 1'b1;
                  end else begin
                    if (!pass)
                      in_run <= 1'b0;
                    index  <= index + 1'b1;
                    target <= coarse_code(index + 1'b1);
                  end
                end

                BISECT_LOW: begin
                  low_pass <= low_passing;
                  low_fail <= low_failing;
                  if (low_passing - low_failing > 7'd1)
                    target <= middle(low_passing, low_failing);
                  else begin
                    edge_low <= low_passing;
                    stage    <= BISECT_HIGH;
                    target   <= middle(high_pass, high_fail);
                  end
                end

                BISECT_HIGH: begin
                  high_pass <= high_passing;
                  high_fail <= high_failing;
                  if (high_failing - high_passing > 7'd1)
                    target <= middle(high_passing, high_failing);
                  else begin
                    edge_high <= high_passing;
                    found     <= 1'b1;
                    state     <= IDLE;
                    done      <= 1'b1;
                  end
                end

                // Fine search: from a passing start step outward until
                // the first fail, from a failing one inward until the
                // first pass. The edge nearer the current code goes first.
                STEP_LOW:
                  if (first ? pass : downward) begin
                    downward <= 1'b1;
                    if (!pass) begin
                      edge_low <= code + 1'b1;
                      if (high_leads) begin
                        found <= 1'b1;
                        state <= IDLE;
                        done  <= 1'b1;
                      end else begin
                        stage  <= STEP_HIGH;
                        first  <= 1'b1;
                        target <= high_start < code ? code + 1'b1 : high_start;
                      end
                    end else if (code == '0) begin
                      state <= IDLE;
                      cut   <= 1'b1;
                      done  <= 1'b1;
                    end else
                      target <= code - 1'b1;
                  end else begin
                    downward <= 1'b0;
                    if (pass) begin
                      edge_low <= code;
                      if (high_leads) begin
                        found <= 1'b1;
                        state <= IDLE;
                        done  <= 1'b1;
                      end else begin
                        stage  <= STEP_HIGH;
                        first  <= 1'b1;
                        target <= high_start < code ? code : high_start;
                      end
                    end else if (code >= (high_leads ? edge_high : high_start)) begin
                      state <= IDLE;
                      done  <= 1'b1;
                    end else
                      target <= code + 1'b1;
                  end

                STEP_HIGH:
                  if (first ? pass : !downward) begin
                    downward <= 1'b0;
                    if (!pass) begin
                      edge_high <= code - 1'b1;
                      if (high_leads) begin
                        stage  <= STEP_LOW;
                        first  <= 1'b1;
                        target <= low_start > code - 1'b1 ? code - 1'b1 : low_start;
                      end else begin
                        found <= 1'b1;
                        state <= IDLE;
                        done  <= 1'b1;
                      end
                    end else if (code == 7'd127) begin
                      state <= IDLE;
                      done  <= 1'b1;
                    end else
                      target <= code + 1'b1;
                  end else begin
                    downward <= 1'b1;
                    if (pass) begin
                      edge_high <= code;
                      if (high_leads) begin
                        stage  <= STEP_LOW;
                        first  <= 1'b1;
                        target <= low_start > code ? code : low_start;
                      end else begin
                        found <= 1'b1;
                        state <= IDLE;
                        done  <= 1'b1;
                      end
                    end else if (code <= (high_leads ? low_start : edge_low)) begin
                      state <= IDLE;
                      done  <= 1'b1;
                    end else
                      target <= code - 1'b1;
                  end

                default: begin
                  state <= IDLE;
                  done  <= 1'b1;
                end
              endcase
          end

          default: state <= IDLE;
        endcase
    end

endmodule
