// ------------------------------------------------------------------
// hardix_sequencer.sv  Training phases, far-end requests and flags
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_sequencer #(
  parameter int BYTES         = 2,
  parameter int WIRES         = 9,
  parameter int LOST_WORDS    = 64,   // words without a strobe before it is lost
  parameter int ALIGN_SETTLE  = 6,    // words after a rotation change
  parameter int ALIGN_WATCH   = 16,   // two frames
  parameter int ALIGN_PASSES  = 2,    // times round the eight rotations
  parameter int ARRIVE_WORDS  = 16,   // PRBS7 words seen before training
  parameter logic [7:0] MARKER = 8'h0f
) (
  input  logic                         clk,
  input  logic                         rst_n,

  // control
  input  logic                         start,
  input  logic                         margin_start,
  input  logic                         acknowledge,
  input  logic [15:0]                  ack_limit,
  input  logic [5:0][11:0]             phase_limit,   // units of 16 words
  input  logic [6:0]                   margin_codes,
  output logic                         busy,
  output logic                         done,
  output logic                         failed,
  output logic                         margin_fail,
  output logic [2:0]                   phase,
  output logic [1:0]                   request_pattern,
  output logic                         request_pending,
  output logic [BYTES-1:0][6:0]        flags,
  output logic [23:0]                  cycles,
  output logic [7:0]                   requests,
  output logic                         halt,

  // bytes
  input  logic [BYTES-1:0][WIRES-1:0][7:0] word,
  input  logic [BYTES-1:0]             word_valid,
  input  logic [BYTES-1:0]             byte_reset,
  output logic [BYTES-1:0][2:0]        rotation,
  output logic [BYTES-1:0]             hold,

  // offset calibration
  output logic                         cal_start,
  input  logic [BYTES-1:0]             cal_done,
  input  logic [BYTES-1:0]             cal_not_static,
  input  logic [BYTES-1:0]             cal_out_of_range,

  // eye training
  output logic [BYTES-1:0]             eye_start,
  output logic [1:0]                   eye_command,
  output logic [BYTES-1:0][6:0]        eye_target,
  input  logic [BYTES-1:0]             eye_done,
  input  logic [BYTES-1:0]             eye_found,

  // Vref training
  output logic                         vref_load,
  output logic                         vref_start,
  input  logic [BYTES-1:0]             vref_done,
  input  logic [BYTES-1:0]             vref_no_range,
  input  logic [BYTES-1:0][6:0]        vref_low,
  input  logic [BYTES-1:0][6:0]        vref_high
);

  // ----------------------------------------------------------------
  // Names
  // ----------------------------------------------------------------
  localparam int TRIM_RANGE   = 0;
  localparam int NO_EYE       = 1;
  localparam int NO_VREF      = 2;
  localparam int STROBE_LOST  = 3;
  localparam int ALIGN_FAILED = 4;
  localparam int NO_ACK       = 5;
  localparam int TIMEOUT      = 6;

  localparam logic [1:0] PATTERN_DATA    = 2'd0;
  localparam logic [1:0] PATTERN_STATIC  = 2'd1;
  localparam logic [1:0] PATTERN_PRBS    = 2'd2;
  localparam logic [1:0] PATTERN_FRAMING = 2'd3;

  localparam logic [2:0] PHASE_IDLE     = 3'd0;
  localparam logic [2:0] PHASE_CAL      = 3'd1;
  localparam logic [2:0] PHASE_EYE      = 3'd2;
  localparam logic [2:0] PHASE_VREF     = 3'd3;
  localparam logic [2:0] PHASE_CENTRE   = 3'd4;
  localparam logic [2:0] PHASE_ALIGN    = 3'd5;
  localparam logic [2:0] PHASE_MARGIN   = 3'd6;

  localparam logic [1:0] SWEEP = 2'd0;
  localparam logic [1:0] CHECK = 2'd2;
  localparam logic [1:0] MOVE  = 2'd3;

  typedef enum logic [3:0] {
    IDLE, REQUEST, ARRIVE, LAUNCH, CAL, EYE, VREF, CENTRE, ROTATE, JOIN, VERIFY,
    MARGIN_HIGH, MARGIN_LOW, MARGIN_BACK
  } state_t;

  state_t                 state, after;
  logic [BYTES-1:0]       waiting;
  logic [15:0]            ack_timer;
  logic [15:0]            phase_timer;
  logic [BYTES-1:0][6:0]  quiet;
  logic [BYTES-1:0][6:0]  centre;
  logic [BYTES-1:0]       margin_miss;
  logic                   margin_run;
  logic [2:0]             frame_count;
  logic [4:0]             verify_count;
  logic [1:0]             verify_markers;
  logic                   verify_bad;
  logic [BYTES-1:0][2:0]  hold_count;
  logic [7*BYTES-1:0]     flag_bits;
  logic [4:0]             arrived;

  assign flags = flag_bits;

  // ----------------------------------------------------------------
  // Framing marker and byte alignment
  // ----------------------------------------------------------------
  logic [BYTES-1:0]       all_marker, all_idle;
  logic [BYTES-1:0]       aligned, align_fail;
  logic [BYTES-1:0][2:0]  frame_phase;
  logic                   align_go;
  logic [2:0]             difference;

  assign difference = frame_phase[1] - frame_phase[0];

  // PRBS7 never holds a level for eight bits, so a far end that has
  // switched to it moves its wires even where the strobe code lies
  // outside the eye. One moving wire a byte is enough, because a dead
  // wire is for eye training to find.
  logic [BYTES-1:0]       lively;

  for (genvar b = 0; b < BYTES; b++) begin : frames
    logic [WIRES-1:0] marker, idle, moving;
    for (genvar lane = 0; lane < WIRES; lane++) begin : lanes
      assign marker[lane] = word[b][lane] == MARKER;
      assign idle[lane]   = word[b][lane] == 8'h00;
      assign moving[lane] = word[b][lane] != 8'h00 && word[b][lane] != 8'hff;
    end
    assign all_marker[b] = &marker;
    assign all_idle[b]   = &idle;
    assign lively[b]     = word_valid[b] && |moving;
  end

  // Each byte is rotated until its nine wires show the marker in the same
  // word, exactly once a frame, with idle words between.
  typedef enum logic [1:0] {A_IDLE, A_SETTLE, A_WATCH} align_t;

  for (genvar b = 0; b < BYTES; b++) begin : rotate
    align_t     align_state;
    logic [4:0] count;
    logic [1:0] markers;
    logic [4:0] first_position;
    logic       bad;
    logic [4:0] attempts;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        align_state    <= A_IDLE;
        count          <= '0;
        markers        <= '0;
        first_position <= '0;
        bad            <= 1'b0;
        attempts       <= '0;
        rotation[b]    <= '0;
        aligned[b]     <= 1'b0;
        align_fail[b]  <= 1'b0;
        frame_phase[b] <= '0;
      end else if (halt || (start && !busy)) begin
        align_state <= A_IDLE;
        aligned[b]  <= 1'b0;
        if (start && !busy)
          rotation[b] <= '0;
      end else
        case (align_state)
          A_IDLE:
            if (align_go) begin
              align_state   <= A_SETTLE;
              rotation[b]   <= '0;
              attempts      <= '0;
              count         <= '0;
              aligned[b]    <= 1'b0;
              align_fail[b] <= 1'b0;
            end

          A_SETTLE:
            if (word_valid[b]) begin
              count <= count + 1'b1;
              if (count == 5'(ALIGN_SETTLE - 1)) begin
                align_state <= A_WATCH;
                count       <= '0;
                markers     <= '0;
                bad         <= 1'b0;
              end
            end

          A_WATCH:
            if (word_valid[b]) begin
              count <= count + 1'b1;
              if (!all_marker[b] && !all_idle[b])
                bad <= 1'b1;
              if (all_marker[b]) begin
                markers <= markers == 2'd3 ? markers : markers + 1'b1;
                if (markers == '0) begin
                  first_position <= count;
                  frame_phase[b] <= frame_count;
                end else if (count != first_position + 5'd8)
                  bad <= 1'b1;
              end
              if (count == 5'(ALIGN_WATCH - 1)) begin
                count <= '0;
                if (!bad && (all_marker[b] || all_idle[b]) &&
                    markers + 2'(all_marker[b]) == 2'd2) begin
                  align_state <= A_IDLE;
                  aligned[b]  <= 1'b1;
                end else if (attempts == 5'(8 * ALIGN_PASSES - 1)) begin
                  align_state   <= A_IDLE;
                  align_fail[b] <= 1'b1;
                end else begin
                  // a far end that is late with the frame is met on a
                  // later pass round the rotations
                  rotation[b] <= rotation[b] + 1'b1;
                  attempts    <= attempts + 1'b1;
                  align_state <= A_SETTLE;
                end
              end
            end

          default: align_state <= A_IDLE;
        endcase
  end

  // ----------------------------------------------------------------
  // Phases
  // ----------------------------------------------------------------
  logic [15:0] limit_words;
  logic        any_flag;

  always_comb begin
    case (phase)
      PHASE_CAL:    limit_words = {phase_limit[0], 4'h0};
      PHASE_EYE:    limit_words = {phase_limit[1], 4'h0};
      PHASE_VREF:   limit_words = {phase_limit[2], 4'h0};
      PHASE_CENTRE: limit_words = {phase_limit[3], 4'h0};
      PHASE_ALIGN:  limit_words = {phase_limit[4], 4'h0};
      default:      limit_words = {phase_limit[5], 4'h0};
    endcase
    any_flag = flag_bits != '0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      after           <= IDLE;
      busy            <= 1'b0;
      done            <= 1'b0;
      failed          <= 1'b0;
      margin_fail     <= 1'b0;
      phase           <= PHASE_IDLE;
      request_pattern <= PATTERN_DATA;
      request_pending <= 1'b0;
      flag_bits       <= '0;
      cycles          <= '0;
      requests        <= '0;
      halt            <= 1'b0;
      waiting         <= '0;
      ack_timer       <= '0;
      phase_timer     <= '0;
      quiet           <= '0;
      centre          <= '0;
      margin_miss     <= '0;
      margin_run      <= 1'b0;
      frame_count     <= '0;
      verify_count    <= '0;
      verify_markers  <= '0;
      verify_bad      <= 1'b0;
      hold_count      <= '0;
      arrived         <= '0;
      cal_start       <= 1'b0;
      eye_start       <= '0;
      eye_command     <= SWEEP;
      eye_target      <= '0;
      vref_load       <= 1'b0;
      vref_start      <= 1'b0;
      align_go        <= 1'b0;
    end else begin
      cal_start   <= 1'b0;
      eye_start   <= '0;
      vref_load   <= 1'b0;
      vref_start  <= 1'b0;
      align_go    <= 1'b0;
      halt        <= 1'b0;
      frame_count <= frame_count + 1'b1;

      for (int b = 0; b < BYTES; b++)
        if (hold_count[b] != '0)
          hold_count[b] <= hold_count[b] - 1'b1;

      if (busy)
        cycles <= cycles == 24'hffffff ? cycles : cycles + 1'b1;

      // Watchdogs. Votes and words exist only while the received strobe
      // runs, so a byte that delivers nothing outside its own resync has
      // lost its strobe.
      if (busy && state != REQUEST) begin
        phase_timer <= phase_timer + 1'b1;
        if (phase_timer == limit_words && limit_words != '0) begin
          for (int b = 0; b < BYTES; b++)
            flag_bits[7*b + TIMEOUT] <= 1'b1;
        end
      end
      for (int b = 0; b < BYTES; b++)
        if (!busy || state == REQUEST || word_valid[b] || byte_reset[b])
          quiet[b] <= '0;
        else if (quiet[b] != 7'(LOST_WORDS))
          quiet[b] <= quiet[b] + 1'b1;
        else
          flag_bits[7*b + STROBE_LOST] <= 1'b1;

      // A flag ends the run at once. A phase's own results are judged
      // when every byte has reported.
      if (busy && any_flag) begin
        state           <= IDLE;
        busy            <= 1'b0;
        done            <= 1'b1;
        failed          <= 1'b1;
        halt            <= 1'b1;
        request_pending <= 1'b0;
      end else
        case (state)
          IDLE:
            if (start || (margin_start && done && !failed)) begin
              busy            <= 1'b1;
              done            <= 1'b0;
              failed          <= 1'b0;
              flag_bits       <= '0;
              cycles          <= '0;
              requests        <= 8'd1;
              margin_run      <= margin_start && !start;
              request_pending <= 1'b1;
              ack_timer       <= '0;
              state           <= REQUEST;
              if (start) begin
                margin_fail     <= 1'b0;
                vref_load       <= 1'b1;
                request_pattern <= PATTERN_STATIC;
                after           <= CAL;
                phase           <= PHASE_CAL;
              end else begin
                margin_miss     <= '0;
                margin_fail     <= 1'b0;
                request_pattern <= PATTERN_PRBS;
                after           <= MARGIN_HIGH;
                phase           <= PHASE_MARGIN;
              end
            end

          // Firmware sets the far die and then writes the acknowledge.
          REQUEST:
            if (acknowledge) begin
              request_pending <= 1'b0;
              phase_timer     <= '0;
              arrived         <= '0;
              if (request_pattern == PATTERN_PRBS)
                state <= ARRIVE;
              else
                state <= LAUNCH;
            end else if (ack_timer == ack_limit) begin
              for (int b = 0; b < BYTES; b++)
                flag_bits[7*b + NO_ACK] <= 1'b1;
            end else
              ack_timer <= ack_timer + 1'b1;

          // The far end may follow its acknowledge late, so training waits
          // until every wire of both bytes carries PRBS7.
          ARRIVE:
            if (lively == '1) begin
              arrived <= arrived + 1'b1;
              if (arrived == 5'(ARRIVE_WORDS - 1))
                state <= LAUNCH;
            end else if (word_valid != '0)
              arrived <= '0;

          LAUNCH: begin
            state   <= after;
            waiting <= '1;
            case (after)
              CAL:         cal_start <= 1'b1;
              ROTATE:      align_go  <= 1'b1;
              EYE: begin
                eye_start   <= '1;
                eye_command <= SWEEP;
              end
              MARGIN_HIGH: begin
                eye_start   <= '1;
                eye_command <= CHECK;
                for (int b = 0; b < BYTES; b++)
                  if (8'(centre[b]) + 8'(margin_codes) > 8'd127) begin
                    eye_target[b]  <= 7'd127;
                    margin_miss[b] <= 1'b1;
                  end else
                    eye_target[b]  <= centre[b] + margin_codes;
              end
              default: ;
            endcase
          end

          CAL: begin
            for (int b = 0; b < BYTES; b++)
              if (cal_done[b]) begin
                waiting[b] <= 1'b0;
                if (cal_not_static[b])   flag_bits[7*b + NO_ACK]     <= 1'b1;
                if (cal_out_of_range[b]) flag_bits[7*b + TRIM_RANGE] <= 1'b1;
              end
            if (waiting == '0) begin
              state           <= REQUEST;
              after           <= EYE;
              phase           <= PHASE_EYE;
              request_pattern <= PATTERN_PRBS;
              request_pending <= 1'b1;
              requests        <= requests + 1'b1;
              ack_timer       <= '0;
            end
          end

          EYE: begin
            for (int b = 0; b < BYTES; b++)
              if (eye_done[b]) begin
                waiting[b] <= 1'b0;
                if (!eye_found[b]) flag_bits[7*b + NO_EYE] <= 1'b1;
              end
            if (waiting == '0) begin
              state       <= VREF;
              phase       <= PHASE_VREF;
              phase_timer <= '0;
              waiting     <= '1;
              vref_start  <= 1'b1;
            end
          end

          VREF: begin
            for (int b = 0; b < BYTES; b++)
              if (vref_done[b]) begin
                waiting[b] <= 1'b0;
                if (vref_no_range[b]) flag_bits[7*b + NO_VREF] <= 1'b1;
              end
            if (waiting == '0) begin
              state       <= CENTRE;
              phase       <= PHASE_CENTRE;
              phase_timer <= '0;
              waiting     <= '1;
              eye_start   <= '1;
              eye_command <= CHECK;
              for (int b = 0; b < BYTES; b++) begin
                centre[b]     <= 7'((8'(vref_low[b]) + 8'(vref_high[b])) >> 1);
                eye_target[b] <= 7'((8'(vref_low[b]) + 8'(vref_high[b])) >> 1);
              end
            end
          end

          CENTRE: begin
            for (int b = 0; b < BYTES; b++)
              if (eye_done[b]) begin
                waiting[b] <= 1'b0;
                if (!eye_found[b]) flag_bits[7*b + NO_EYE] <= 1'b1;
              end
            if (waiting == '0) begin
              state           <= REQUEST;
              after           <= ROTATE;
              phase           <= PHASE_ALIGN;
              request_pattern <= PATTERN_FRAMING;
              request_pending <= 1'b1;
              requests        <= requests + 1'b1;
              ack_timer       <= '0;
            end
          end

          ROTATE: begin
            for (int b = 0; b < BYTES; b++)
              if (align_fail[b]) flag_bits[7*b + ALIGN_FAILED] <= 1'b1;
            // The later byte sets the word. The earlier one is held back by
            // the difference, taken the short way round the frame.
            if (aligned == '1 && !align_go) begin
              if (difference != '0 && difference <= 3'd4)
                hold_count[0] <= difference;
              else if (difference != '0)
                hold_count[1] <= 3'd0 - difference;
              state        <= JOIN;
              verify_count <= '0;
            end
          end

          // Let the held byte's FIFO refill before both are compared.
          JOIN:
            if (hold_count == '0) begin
              verify_count <= verify_count + 1'b1;
              if (verify_count == 5'd7) begin
                state          <= VERIFY;
                verify_count   <= '0;
                verify_markers <= '0;
                verify_bad     <= 1'b0;
              end
            end

          VERIFY:
            if (word_valid == '1) begin
              verify_count <= verify_count + 1'b1;
              if (all_marker != '0 && all_marker != '1)
                verify_bad <= 1'b1;
              if (all_marker == '1 && verify_markers != 2'd3)
                verify_markers <= verify_markers + 1'b1;
              if (verify_count == 5'(ALIGN_WATCH - 1)) begin
                if (verify_bad || (all_marker != '0 && all_marker != '1) ||
                    verify_markers + 2'(all_marker == '1) != 2'd2)
                  for (int b = 0; b < BYTES; b++)
                    flag_bits[7*b + ALIGN_FAILED] <= 1'b1;
                else begin
                  state   <= IDLE;
                  busy    <= 1'b0;
                  done    <= 1'b1;
                  phase   <= PHASE_IDLE;
                end
              end
            end

          // Margin check: the trained code plus and minus the margin
          // through the checker, then back and realigned
          MARGIN_HIGH: begin
            for (int b = 0; b < BYTES; b++)
              if (eye_done[b]) begin
                waiting[b] <= 1'b0;
                if (!eye_found[b]) margin_miss[b] <= 1'b1;
              end
            if (waiting == '0) begin
              state       <= MARGIN_LOW;
              waiting     <= '1;
              eye_start   <= '1;
              eye_command <= CHECK;
              for (int b = 0; b < BYTES; b++) begin
                eye_target[b] <= centre[b] < margin_codes ? 7'd0 : centre[b] - margin_codes;
                if (centre[b] < margin_codes)
                  margin_miss[b] <= 1'b1;
              end
            end
          end

          MARGIN_LOW: begin
            for (int b = 0; b < BYTES; b++)
              if (eye_done[b]) begin
                waiting[b] <= 1'b0;
                if (!eye_found[b]) margin_miss[b] <= 1'b1;
              end
            if (waiting == '0) begin
              state       <= MARGIN_BACK;
              waiting     <= '1;
              eye_start   <= '1;
              eye_command <= MOVE;
              eye_target  <= centre;
            end
          end

          MARGIN_BACK: begin
            for (int b = 0; b < BYTES; b++)
              if (eye_done[b])
                waiting[b] <= 1'b0;
            if (waiting == '0) begin
              margin_fail     <= margin_miss != '0;
              state           <= REQUEST;
              after           <= ROTATE;
              request_pattern <= PATTERN_FRAMING;
              request_pending <= 1'b1;
              requests        <= requests + 1'b1;
              ack_timer       <= '0;
            end
          end

          default: state <= IDLE;
        endcase
    end

  always_comb
    for (int b = 0; b < BYTES; b++)
      hold[b] = hold_count[b] != '0;

endmodule
