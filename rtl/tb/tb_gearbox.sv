// ------------------------------------------------------------------
// tb_gearbox.sv  Gearbox loop test over bit delay and rotation
// ------------------------------------------------------------------
`timescale 1ps / 1ps

module tb_gearbox;

  // ----------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------
  localparam int LANES       = 9;
  localparam int HALF_PERIOD = 1667;  // ps, clk300
  localparam int SETTLE      = 8;     // words skipped after reset
  localparam int WORDS       = 48;    // words compared a rotation
  localparam int MAX_LATENCY = 8;     // words searched
  localparam int LINE_BITS   = 64;
  localparam int RECORD      = 256;

  // Any rotation of PRBS7 matches the sent stream at some latency below
  // 127 words, and the nearest false match is 15 words away. The latency
  // search is therefore held to MAX_LATENCY words, well inside that.

  // ----------------------------------------------------------------
  // Clock, reset and gearboxes
  // ----------------------------------------------------------------
  logic                  clk300;
  logic                  clock_run = 1'b0;
  logic                  tx_rst = 1'b0;
  logic                  rx_rst = 1'b0;
  logic [2:0]            rotation = '0;
  logic [LANES-1:0][7:0] tx_word;
  logic                  tx_ready;
  logic [LANES-1:0][3:0] d;
  logic [LANES-1:0][3:0] q;
  logic [LANES-1:0][7:0] rx_word;
  logic                  rx_valid;

  // Icarus takes no variable index into a packed array of lanes, so the
  // bench works on unpacked copies.
  logic [7:0]            tx_lane [LANES];
  logic [3:0]            d_lane [LANES];
  logic [3:0]            q_lane [LANES];
  logic [7:0]            rx_lane [LANES];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    assign tx_word[lane] = tx_lane[lane];
    assign d_lane[lane]  = d[lane];
    assign q[lane]       = q_lane[lane];
    assign rx_lane[lane] = rx_word[lane];
  end

  // clk300 is gated like a clock-gate cell and stops low while
  // clock_run is cleared, as it does while the byte toggle is in reset.
  logic                  clock_free = 1'b0;
  logic                  clock_enable = 1'b0;

  always #HALF_PERIOD clock_free = ~clock_free;

  always @(negedge clock_free)
    clock_enable <= clock_run;

  assign clk300 = clock_free & clock_enable;

  hardix_tx_gearbox #(.LANES(LANES)) tx (
    .clk300     (clk300),
    .rst        (tx_rst),
    .pattern    (2'd0),
    .word       (tx_word),
    .word_ready (tx_ready),
    .d          (d)
  );

  hardix_rx_gearbox #(.LANES(LANES)) rx (
    .clk300     (clk300),
    .rst        (rx_rst),
    .rotation   (rotation),
    .q          (q),
    .word       (rx_word),
    .word_valid (rx_valid),
    .clk        (clock_free),
    .hold       (1'b0),
    .read_word  (),
    .read_valid ()
  );

  // ----------------------------------------------------------------
  // Word source and serial path
  // ----------------------------------------------------------------
  logic [6:0]            prbs [LANES];
  logic [LINE_BITS-1:0]  line [LANES];
  logic [7:0]            sent [LANES][RECORD];
  logic [7:0]            received [LANES][RECORD];
  int                    sent_count;
  int                    received_count;
  int                    unknown_count;
  int                    bit_delay;
  bit                    checking = 1'b0;

  // PRBS7, x^7 + x^6 + 1, bit 0 of a word first
  function automatic logic [7:0] prbs_word(int lane);
    logic [7:0] value;
    for (int i = 0; i < 8; i++) begin
      value[i]   = prbs[lane][6] ^ prbs[lane][5];
      prbs[lane] = {prbs[lane][5:0], value[i]};
    end
    return value;
  endfunction

  // The bench acts on falling edges to stay clear of the gearbox edges.
  // Each lane's line holds its newest bit at index 0, so a nibble taken
  // bit_delay bits further in is the same stream bit_delay bits later.
  always @(negedge clk300) begin
    if (checking) begin
      // Icarus 13 misreads $isunknown inside a condition, so any X or Z
      // is found by reduction instead.
      if ((^{tx_ready, d, rx_valid, rx_word}) === 1'bx)
        unknown_count++;

      for (int lane = 0; lane < LANES; lane++) begin
        line[lane] = {line[lane][LINE_BITS-5:0],
                      d_lane[lane][0], d_lane[lane][1],
                      d_lane[lane][2], d_lane[lane][3]};
        for (int i = 0; i < 4; i++)
          q_lane[lane][i] = line[lane][bit_delay + 3 - i];
      end

      if (rx_valid && received_count < RECORD) begin
        for (int lane = 0; lane < LANES; lane++)
          received[lane][received_count] = rx_lane[lane];
        received_count++;
      end

      if (tx_ready && sent_count < RECORD) begin
        for (int lane = 0; lane < LANES; lane++) begin
          tx_lane[lane]          = prbs_word(lane);
          sent[lane][sent_count] = tx_lane[lane];
        end
        sent_count++;
      end
    end
  end

  // ----------------------------------------------------------------
  // One rotation from reset
  // ----------------------------------------------------------------
  // The line starts with random bits and each lane with its own PRBS
  // state. rx_lag holds the receive side in reset for extra clk300
  // cycles, which gives the two dividers a different start state.
  task automatic run_rotation(input int delay, input int rx_lag,
                              input logic [2:0] value, output int latency);
    clock_run = 1'b0;
    checking  = 1'b0;
    repeat (2) @(negedge clock_free);
    #(HALF_PERIOD / 2);
    tx_rst = 1'b1;
    rx_rst = 1'b1;

    for (int lane = 0; lane < LANES; lane++) begin
      prbs[lane] = 7'(lane * 13 + 1);
      for (int i = 0; i < LINE_BITS; i++)
        line[lane][i] = 1'($urandom);
      for (int i = 0; i < 4; i++)
        q_lane[lane][i] = line[lane][delay + 3 - i];
    end
    bit_delay      = delay;
    rotation       = value;
    sent_count     = 0;
    received_count = 0;
    repeat (2) @(negedge clock_free);
    #(HALF_PERIOD / 2);

    tx_rst   = 1'b0;
    checking = 1'b1;
    for (int lane = 0; lane < LANES; lane++) begin
      tx_lane[lane] = prbs_word(lane);
      sent[lane][0] = tx_lane[lane];
    end
    sent_count = 1;
    if (rx_lag == 0)
      rx_rst = 1'b0;
    clock_run = 1'b1;
    repeat (rx_lag) @(negedge clk300);
    rx_rst = 1'b0;

    wait (received_count >= SETTLE + WORDS);
    @(negedge clk300);
    checking = 1'b0;

    latency = -1;
    for (int shift = MAX_LATENCY - 1; shift >= 0; shift--) begin
      bit match = 1'b1;
      for (int k = SETTLE; k < SETTLE + WORDS; k++)
        for (int lane = 0; lane < LANES; lane++)
          if (received[lane][k] !== sent[lane][k - shift])
            match = 1'b0;
      if (match)
        latency = shift;
    end
  endtask

  // ----------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------
  int passed = 0;
  int failed = 0;
  int case_number = 0;

  task automatic run_case(input int delay, input int rx_lag);
    int  latency;
    int  found_latency = -1;
    int  match_count = 0;
    int  found = -1;
    int  expected;
    int  unknowns = 0;
    bit  pass;

    for (int value = 0; value < 8; value++) begin
      unknown_count = 0;
      run_rotation(delay, rx_lag, 3'(value), latency);
      unknowns += unknown_count;
      if (latency >= 0) begin
        match_count++;
        found         = value;
        found_latency = latency;
      end
    end

    // Rotation r starts the word r bits later, and the receive divider
    // held back one clk300 cycle moves the boundary by four bits.
    expected = (delay + 4 * rx_lag) % 8;
    pass     = match_count == 1 && found == expected && unknowns == 0;
    case_number++;
    if (pass) passed++;
    else      failed++;
    $display("case %2d  delay %2d bits  rx lag %0d  rotation %2d (expected %0d)  latency %2d words  matching %0d of 8  unknown %0d  %s",
             case_number, delay, rx_lag, found, expected, found_latency,
             match_count, unknowns, pass ? "pass" : "FAIL");
  endtask

  initial begin
    for (int delay = 0; delay < 16; delay++)
      run_case(delay, 0);
    for (int delay = 0; delay < 24; delay += 5)
      run_case(delay, 1);
    run_case(6, 3);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "gearbox loop test failed");
    $finish;
  end

endmodule
