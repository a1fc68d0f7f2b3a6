// ------------------------------------------------------------------
// hardix_slice.sv  Sixteen-bit data slice logic
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_slice (
  input  logic                        clk,            // 150 MHz word clock
  input  logic                        rst_n,

  // APB3
  input  logic [11:0]                 paddr,
  input  logic                        psel,
  input  logic                        penable,
  input  logic                        pwrite,
  input  logic [31:0]                 pwdata,
  output logic [31:0]                 prdata,
  output logic                        pready,
  output logic                        pslverr,
  output logic                        irq,

  // receive, one strobe-derived clk300 a byte
  input  logic [1:0]                  rx_clk300,
  input  logic [1:0][8:0][3:0]        rx_q,           // lane 8 is DBI
  output logic [1:0]                  rx_byte_reset,  // toggle, gearbox, FIFO
  output logic [1:0][6:0]             strobe_code,
  output logic [1:0][126:0]           strobe_units,   // delay line's unit switches
  output logic [1:0]                  swap,
  output logic [1:0][4:0]             vref_code,
  output logic [1:0][8:0][1:0][5:0]   trim,           // [byte][lane][rise, fall]
  output logic [1:0]                  cal_enable,
  output logic [15:0][7:0]            rx_data,        // [DQ][beat]
  output logic                        rx_data_valid,

  // transmit, on the TX toggle's clk300
  input  logic                        tx_clk300,
  input  logic                        tx_rst,
  input  logic [15:0][7:0]            tx_data,
  output logic                        tx_ready,
  output logic [1:0][8:0][3:0]        tx_d
);

  // ----------------------------------------------------------------
  // Registers and sequencer
  // ----------------------------------------------------------------
  logic                   start, margin_start, acknowledge;
  logic [15:0]            ack_limit;
  logic [5:0][11:0]       phase_limit;
  logic [6:0]             margin_codes;
  logic [4:0]             vref_middle;
  logic                   dbi_enable;
  logic [1:0]             tx_pattern;
  logic                   busy, done, failed, margin_fail;
  logic [2:0]             phase;
  logic [1:0]             request_pattern;
  logic                   request_pending;
  logic [1:0][6:0]        flags;
  logic [23:0]            cycles;
  logic [7:0]             requests;
  logic                   halt;

  logic [1:0][8:0][7:0]   word;
  logic [1:0]             word_valid;
  logic [1:0][2:0]        rotation;
  logic [1:0]             hold;
  logic [1:0][17:0]       range_mask;

  logic                   cal_start;
  logic [1:0]             cal_done, cal_not_static, cal_out_of_range;
  logic [1:0]             eye_start_byte;
  logic [1:0]             sequencer_eye_start;
  logic [1:0]             eye_command;
  logic [1:0][1:0]        eye_command_byte;
  logic [1:0][6:0]        eye_target;
  logic [1:0]             eye_done, eye_found, eye_cut;
  logic [1:0][6:0]        eye_low, eye_high;
  logic                   vref_load, vref_start;
  logic [1:0]             vref_done, vref_no_range;
  logic [1:0][6:0]        vref_low, vref_high;

  assign irq = request_pending;

  hardix_regs regs (
    .clk             (clk),
    .rst_n           (rst_n),
    .paddr           (paddr),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .start           (start),
    .margin_start    (margin_start),
    .acknowledge     (acknowledge),
    .ack_limit       (ack_limit),
    .phase_limit     (phase_limit),
    .margin_codes    (margin_codes),
    .vref_middle     (vref_middle),
    .swap            (swap),
    .dbi_enable      (dbi_enable),
    .tx_pattern      (tx_pattern),
    .busy            (busy),
    .done            (done),
    .failed          (failed),
    .margin_fail     (margin_fail),
    .phase           (phase),
    .request_pattern (request_pattern),
    .request_pending (request_pending),
    .flags           (flags),
    .cycles          (cycles),
    .requests        (requests),
    .strobe_code     (strobe_code),
    .vref_code       (vref_code),
    .rotation        (rotation),
    .range_mask      (range_mask),
    .trim            (trim)
  );

  hardix_sequencer sequencer (
    .clk              (clk),
    .rst_n            (rst_n),
    .start            (start),
    .margin_start     (margin_start),
    .acknowledge      (acknowledge),
    .ack_limit        (ack_limit),
    .phase_limit      (phase_limit),
    .margin_codes     (margin_codes),
    .busy             (busy),
    .done             (done),
    .failed           (failed),
    .margin_fail      (margin_fail),
    .phase            (phase),
    .request_pattern  (request_pattern),
    .request_pending  (request_pending),
    .flags            (flags),
    .cycles           (cycles),
    .requests         (requests),
    .halt             (halt),
    .word             (word),
    .word_valid       (word_valid),
    .byte_reset       (rx_byte_reset),
    .rotation         (rotation),
    .hold             (hold),
    .cal_start        (cal_start),
    .cal_done         (cal_done),
    .cal_not_static   (cal_not_static),
    .cal_out_of_range (cal_out_of_range),
    .eye_start        (sequencer_eye_start),
    .eye_command      (eye_command),
    .eye_target       (eye_target),
    .eye_done         (eye_done),
    .eye_found        (eye_found),
    .vref_load        (vref_load),
    .vref_start       (vref_start),
    .vref_done        (vref_done),
    .vref_no_range    (vref_no_range),
    .vref_low         (vref_low),
    .vref_high        (vref_high)
  );

  // ----------------------------------------------------------------
  // Receive bytes
  // ----------------------------------------------------------------
  // The byte is held in reset for a few words after the slice's own
  // reset, so that its toggle starts on a known clk edge.
  logic [2:0] startup;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      startup <= 3'd7;
    else if (startup != '0)
      startup <= startup - 1'b1;

  for (genvar b = 0; b < 2; b++) begin : bytes
    logic                  eye_reset;
    logic                  search_start;
    logic [6:0]            search_low, search_high;
    logic                  search_high_first;
    logic                  vref_busy;
    logic [7:0][7:0]       decoded;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        rx_byte_reset[b] <= 1'b1;
      else
        rx_byte_reset[b] <= startup != '0 || eye_reset;

    hardix_rx_gearbox gearbox (
      .clk300     (rx_clk300[b]),
      .rst        (rx_byte_reset[b]),
      .rotation   (rotation[b]),
      .q          (rx_q[b]),
      .word       (),
      .word_valid (),
      .clk        (clk),
      .hold       (hold[b]),
      .read_word  (word[b]),
      .read_valid (word_valid[b])
    );

    hardix_offset_cal offset_cal (
      .clk          (clk),
      .rst_n        (rst_n),
      .start        (cal_start),
      .halt         (halt),
      .word         (word[b]),
      .word_valid   (word_valid[b]),
      .cal_enable   (cal_enable[b]),
      .trim         (trim[b]),
      .busy         (),
      .done         (cal_done[b]),
      .not_static   (cal_not_static[b]),
      .out_of_range (cal_out_of_range[b]),
      .range_mask   (range_mask[b])
    );

    // The Vref search drives the eye trainer's fine edge search while it
    // runs, and the sequencer does the rest.
    assign eye_start_byte[b]   = vref_busy ? search_start : sequencer_eye_start[b];
    assign eye_command_byte[b] = vref_busy ? 2'd1 : eye_command;

    hardix_eye_train eye_train (
      .clk         (clk),
      .rst_n       (rst_n),
      .halt        (halt),
      .start       (eye_start_byte[b]),
      .command     (eye_command_byte[b]),
      .target_code (eye_target[b]),
      .low_start   (search_low),
      .high_start  (search_high),
      .high_first  (search_high_first),
      .busy        (),
      .done        (eye_done[b]),
      .found       (eye_found[b]),
      .cut         (eye_cut[b]),
      .edge_low    (eye_low[b]),
      .edge_high   (eye_high[b]),
      .probes      (),
      .word        (word[b]),
      .word_valid  (word_valid[b]),
      .code        (strobe_code[b]),
      .byte_reset  (eye_reset)
    );

    hardix_strobe_decoder strobe_decoder (
      .clk   (clk),
      .rst_n (rst_n),
      .code  (strobe_code[b]),
      .units (strobe_units[b])
    );

    hardix_vref_train vref_train (
      .clk              (clk),
      .rst_n            (rst_n),
      .halt             (halt),
      .load             (vref_load),
      .middle           (vref_middle),
      .start            (vref_start),
      .middle_low       (eye_low[b]),
      .middle_high      (eye_high[b]),
      .vref             (vref_code[b]),
      .busy             (vref_busy),
      .done             (vref_done[b]),
      .no_range         (vref_no_range[b]),
      .best_low         (vref_low[b]),
      .best_high        (vref_high[b]),
      .search_start     (search_start),
      .search_low       (search_low),
      .search_high      (search_high),
      .search_high_first(search_high_first),
      .search_done      (eye_done[b]),
      .search_found     (eye_found[b]),
      .search_cut       (eye_cut[b]),
      .search_edge_low  (eye_low[b]),
      .search_edge_high (eye_high[b])
    );

    hardix_dbi decoder (
      .clk      (clk),
      .rst_n    (rst_n),
      .enable   (dbi_enable),
      .advance  (1'b0),
      .data     ('0),
      .coded    (),
      .received (word[b]),
      .decoded  (decoded)
    );

    for (genvar lane = 0; lane < 8; lane++) begin : lanes
      assign rx_data[8*b + lane] = decoded[lane];
    end
  end

  // Both bytes' FIFOs are read together once aligned.
  assign rx_data_valid = &word_valid;

  // ----------------------------------------------------------------
  // Transmit bytes
  // ----------------------------------------------------------------
  // Pattern and DBI enable are quasi-static register bits, taken into the
  // TX clock through two flip-flops.
  logic [1:0][1:0] pattern_sync;
  logic [1:0]      dbi_sync;
  logic [1:0]      tx_ready_byte;

  always_ff @(posedge tx_clk300 or posedge tx_rst)
    if (tx_rst) begin
      pattern_sync <= '0;
      dbi_sync     <= '0;
    end else begin
      pattern_sync <= {pattern_sync[0], tx_pattern};
      dbi_sync     <= {dbi_sync[0], dbi_enable};
    end

  assign tx_ready = tx_ready_byte[0];

  for (genvar b = 0; b < 2; b++) begin : transmit
    logic [7:0][7:0] data;
    logic [8:0][7:0] coded;

    for (genvar lane = 0; lane < 8; lane++) begin : lanes
      assign data[lane] = tx_data[8*b + lane];
    end

    hardix_dbi encoder (
      .clk      (tx_clk300),
      .rst_n    (~tx_rst),
      .enable   (dbi_sync[1]),
      .advance  (tx_ready_byte[b]),
      .data     (data),
      .coded    (coded),
      .received ('0),
      .decoded  ()
    );

    hardix_tx_gearbox #(.BYTE(b)) gearbox (
      .clk300     (tx_clk300),
      .rst        (tx_rst),
      .pattern    (pattern_sync[1]),
      .word       (coded),
      .word_ready (tx_ready_byte[b]),
      .d          (tx_d[b])
    );
  end

endmodule
