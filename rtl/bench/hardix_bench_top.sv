// ------------------------------------------------------------------
// hardix_bench_top.sv  Slice with unit instances for the bench
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_bench_top (
  input  logic                        clk,
  input  logic                        rst_n,

  // slice
  input  logic [11:0]                 paddr,
  input  logic                        psel,
  input  logic                        penable,
  input  logic                        pwrite,
  input  logic [31:0]                 pwdata,
  output logic [31:0]                 prdata,
  output logic                        pready,
  output logic                        pslverr,
  output logic                        irq,
  input  logic [1:0]                  rx_clk300,
  input  logic [1:0][8:0][3:0]        rx_q,
  output logic [1:0]                  rx_byte_reset,
  output logic [1:0][6:0]             strobe_code,
  output logic [1:0][126:0]           strobe_units,
  output logic [1:0]                  swap,
  output logic [1:0][4:0]             vref_code,
  output logic [1:0][8:0][1:0][5:0]   trim,
  output logic [1:0]                  cal_enable,
  output logic [15:0][7:0]            rx_data,
  output logic                        rx_data_valid,
  input  logic                        tx_clk300,
  input  logic                        tx_rst,
  input  logic [15:0][7:0]            tx_data,
  output logic                        tx_ready,
  output logic [1:0][8:0][3:0]        tx_d,

  // DBI unit
  input  logic                        dbi_enable,
  input  logic                        dbi_advance,
  input  logic [7:0][7:0]             dbi_data,
  output logic [8:0][7:0]             dbi_coded,
  output logic [7:0][7:0]             dbi_decoded,

  // PRBS unit
  input  logic                        prbs_seed_load,
  input  logic [6:0]                  prbs_seed,
  input  logic                        prbs_advance,
  output logic [7:0]                  prbs_pattern,
  input  logic                        prbs_blank,
  input  logic                        prbs_valid,
  input  logic [7:0]                  prbs_word,
  input  logic                        prbs_counting,
  output logic [15:0]                 prbs_errors,
  output logic [15:0]                 prbs_words,
  output logic [15:0]                 prbs_ones
);

  hardix_slice slice (.*);

  hardix_dbi dbi (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (dbi_enable),
    .advance  (dbi_advance),
    .data     (dbi_data),
    .coded    (dbi_coded),
    .received (dbi_coded),
    .decoded  (dbi_decoded)
  );

  hardix_prbs prbs (
    .clk         (clk),
    .rst_n       (rst_n),
    .seed_load   (prbs_seed_load),
    .seed        (prbs_seed),
    .advance     (prbs_advance),
    .pattern     (prbs_pattern),
    .blank       (prbs_blank),
    .check_valid (prbs_valid),
    .check_word  (prbs_word),
    .counting    (prbs_counting),
    .errors      (prbs_errors),
    .words       (prbs_words),
    .ones        (prbs_ones)
  );

endmodule
