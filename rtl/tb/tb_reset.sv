// ------------------------------------------------------------------
// tb_reset.sv  Unknown outputs of the slice after reset
// ------------------------------------------------------------------
`timescale 1ps / 1ps

module tb_reset;

  // ----------------------------------------------------------------
  // Clocks and inputs
  // ----------------------------------------------------------------
  localparam int WORD_HALF = 3333;   // ps, 150 MHz
  localparam int BYTE_HALF = 1667;   // ps, clk300

  logic                       clk = 1'b0;
  logic                       rst_n = 1'b1;
  logic [11:0]                paddr = '0;
  logic                       psel = 1'b0;
  logic                       penable = 1'b0;
  logic                       pwrite = 1'b0;
  logic [31:0]                pwdata = '0;
  logic [31:0]                prdata;
  logic                       pready, pslverr, irq;
  logic [1:0]                 strobe_free = '0;
  logic [1:0]                 rx_clk300;
  logic [1:0][8:0][3:0]       rx_q = '0;
  logic [1:0]                 rx_byte_reset;
  logic [1:0][6:0]            strobe_code;
  logic [1:0][126:0]          strobe_units;
  logic [1:0]                 swap;
  logic [1:0][4:0]            vref_code;
  logic [1:0][8:0][1:0][5:0]  trim;
  logic [1:0]                 cal_enable;
  logic [15:0][7:0]           rx_data;
  logic                       rx_data_valid;
  logic                       tx_clk300 = 1'b0;
  logic                       tx_rst = 1'b0;
  logic [15:0][7:0]           tx_data = '0;
  logic                       tx_ready;
  logic [1:0][8:0][3:0]       tx_d;

  always #WORD_HALF clk = ~clk;
  always #BYTE_HALF tx_clk300 = ~tx_clk300;
  initial #700 forever #BYTE_HALF strobe_free[0] = ~strobe_free[0];
  initial #1100 forever #BYTE_HALF strobe_free[1] = ~strobe_free[1];

  // Each byte toggle holds its clk300 low while the byte is in reset.
  assign rx_clk300 = strobe_free & ~rx_byte_reset;

  hardix_slice slice (.*);

  // ----------------------------------------------------------------
  // Check
  // ----------------------------------------------------------------
  // Icarus 13 misreads $isunknown inside a condition, so each output is
  // tested by a reduction XOR compared with 1'bx.
  int unknown_outputs;

  task automatic count_unknown(input bit report);
    unknown_outputs = 0;
    if ((^prdata)        === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: prdata"); end
    if ((^pready)        === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: pready"); end
    if ((^pslverr)       === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: pslverr"); end
    if ((^irq)           === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: irq"); end
    if ((^rx_byte_reset) === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: rx_byte_reset"); end
    if ((^strobe_code)   === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: strobe_code"); end
    if ((^strobe_units)  === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: strobe_units"); end
    if ((^swap)          === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: swap"); end
    if ((^vref_code)     === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: vref_code"); end
    if ((^trim)          === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: trim"); end
    if ((^cal_enable)    === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: cal_enable"); end
    if ((^rx_data)       === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: rx_data"); end
    if ((^rx_data_valid) === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: rx_data_valid"); end
    if ((^tx_ready)      === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: tx_ready"); end
    if ((^tx_d)          === 1'bx) begin unknown_outputs++; if (report) $display("unknown after reset: tx_d"); end
  endtask

  // Reset is asserted from an edge, never from time zero, so that every
  // asynchronous reset sees it. The outputs are checked at every word for
  // 64 words after the release, with the byte clocks starting up, and the
  // last check names what it found.
  int worst = 0;

  initial begin
    #1000;
    rst_n  = 1'b0;
    tx_rst = 1'b1;
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    tx_rst = 1'b0;
    for (int check = 0; check < 64; check++) begin
      @(negedge clk);
      count_unknown(check == 63);
      if (unknown_outputs > worst)
        worst = unknown_outputs;
    end
    $display("reset_unknown_outputs = %0d", worst);
    $finish(0);
  end

endmodule
