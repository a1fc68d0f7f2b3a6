// ------------------------------------------------------------------
// hardix_rx_gearbox.sv  Byte receive gearbox and word-clock FIFO
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_rx_gearbox #(
  parameter int LANES = 9,
  parameter int DEPTH = 8
) (
  input  logic                  clk300,
  input  logic                  rst,         // byte reset, from the word clock
  input  logic [2:0]            rotation,    // word starts this many bits later
  input  logic [LANES-1:0][3:0] q,           // q[lane][0] is the earliest bit
  output logic [LANES-1:0][7:0] word,        // word[lane][0] is the earliest bit
  output logic                  word_valid,

  // word clock side
  input  logic                  clk,
  input  logic                  hold,        // holds the read back one word
  output logic [LANES-1:0][7:0] read_word,
  output logic                  read_valid
);

  localparam int AW = $clog2(DEPTH);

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
          word[lane] <= window[4'(rotation_held) +: 8];
      end
  end

  // ----------------------------------------------------------------
  // FIFO into the word clock
  // ----------------------------------------------------------------
  logic [LANES-1:0][7:0] memory [DEPTH];
  logic [AW:0]           write_pointer, write_gray;
  logic [AW:0]           read_pointer, read_gray;
  logic [AW:0]           write_gray_meta, write_gray_sync;
  logic [AW:0]           read_gray_meta, read_gray_sync;
  logic                  full, empty;

  function automatic logic [AW:0] to_gray(input logic [AW:0] value);
    return value ^ (value >> 1);
  endfunction

  assign full = write_gray == {~read_gray_sync[AW:AW-1], read_gray_sync[AW-2:0]};

  always_ff @(posedge clk300 or posedge rst)
    if (rst) begin
      write_pointer  <= '0;
      write_gray     <= '0;
      read_gray_meta <= '0;
      read_gray_sync <= '0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
      if (word_valid && !full) begin
        write_pointer <= write_pointer + 1'b1;
        write_gray    <= to_gray(write_pointer + 1'b1);
      end
    end

  // The memory has no reset, so every entry is written before the read
  // side can reach it.
  always_ff @(posedge clk300)
    if (word_valid && !full)
      memory[write_pointer[AW-1:0]] <= word;

  assign empty = read_gray == write_gray_sync;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      read_pointer    <= '0;
      read_gray       <= '0;
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_word       <= '0;
      read_valid      <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      read_valid      <= !empty && !hold;
      if (!empty && !hold) begin
        read_word    <= memory[read_pointer[AW-1:0]];
        read_pointer <= read_pointer + 1'b1;
        read_gray    <= to_gray(read_pointer + 1'b1);
      end
    end

endmodule
