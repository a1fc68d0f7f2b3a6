// ------------------------------------------------------------------
// hardix_regs.sv  APB3 register block of the slice
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_regs #(
  parameter logic [31:0] IDENTITY = 32'h4858_0002
) (
  input  logic                    clk,
  input  logic                    rst_n,

  // APB3
  input  logic [11:0]             paddr,
  input  logic                    psel,
  input  logic                    penable,
  input  logic                    pwrite,
  input  logic [31:0]             pwdata,
  output logic [31:0]             prdata,
  output logic                    pready,
  output logic                    pslverr,

  // control
  output logic                    start,
  output logic                    margin_start,
  output logic                    acknowledge,
  output logic [15:0]             ack_limit,
  output logic [5:0][11:0]        phase_limit,
  output logic [6:0]              margin_codes,
  output logic [4:0]              vref_middle,
  output logic [1:0]              swap,
  output logic                    dbi_enable,
  output logic [1:0]              tx_pattern,

  // status
  input  logic                    busy,
  input  logic                    done,
  input  logic                    failed,
  input  logic                    margin_fail,
  input  logic [2:0]              phase,
  input  logic [1:0]              request_pattern,
  input  logic                    request_pending,
  input  logic [1:0][6:0]         flags,
  input  logic [23:0]             cycles,
  input  logic [7:0]              requests,
  input  logic [1:0][6:0]         strobe_code,
  input  logic [1:0][4:0]         vref_code,
  input  logic [1:0][2:0]         rotation,
  input  logic [1:0][17:0]        range_mask,
  input  logic [35:0][5:0]        trim
);

  // ----------------------------------------------------------------
  // Map
  // ----------------------------------------------------------------
  localparam logic [11:0] ID           = 12'h000;
  localparam logic [11:0] CONTROL      = 12'h004;
  localparam logic [11:0] STATUS       = 12'h008;
  localparam logic [11:0] FLAGS        = 12'h00c;
  localparam logic [11:0] REQUEST      = 12'h010;
  localparam logic [11:0] ACK          = 12'h014;
  localparam logic [11:0] ACK_LIMIT    = 12'h018;
  localparam logic [11:0] MARGIN       = 12'h01c;
  localparam logic [11:0] PHASE_LIMIT0 = 12'h020;
  localparam logic [11:0] PHASE_LIMIT1 = 12'h024;
  localparam logic [11:0] PHASE_LIMIT2 = 12'h028;
  localparam logic [11:0] CONFIG       = 12'h02c;
  localparam logic [11:0] CYCLES       = 12'h030;
  localparam logic [11:0] REQUESTS     = 12'h034;
  localparam logic [11:0] BYTE0        = 12'h040;
  localparam logic [11:0] BYTE1        = 12'h044;
  localparam logic [11:0] RANGE0       = 12'h048;
  localparam logic [11:0] RANGE1       = 12'h04c;
  localparam logic [11:0] TRIM_FIRST   = 12'h080;  // nine words, four codes each
  localparam logic [11:0] TRIM_LAST    = 12'h0a0;

  // ----------------------------------------------------------------
  // Access
  // ----------------------------------------------------------------
  // Every access completes in its first access cycle. An address outside
  // the map, or not on a word, answers with PSLVERR and reads zero.
  logic        write_strobe;
  logic        mapped;
  logic [31:0] read_value;
  logic [3:0]  group;

  assign pready       = 1'b1;
  assign write_strobe = psel && penable && pwrite && mapped;

  always_comb begin
    mapped     = 1'b1;
    read_value = '0;
    group      = 4'((paddr - TRIM_FIRST) >> 2);
    case (paddr)
      ID:           read_value = IDENTITY;
      CONTROL:      read_value = '0;
      STATUS:       read_value = {23'd0, request_pending, 1'b0, phase,
                                  margin_fail, failed, done, busy};
      FLAGS:        read_value = {17'd0, flags[1], 1'b0, flags[0]};
      REQUEST:      read_value = {23'd0, request_pending, 6'd0, request_pattern};
      ACK:          read_value = '0;
      ACK_LIMIT:    read_value = {16'd0, ack_limit};
      MARGIN:       read_value = {25'd0, margin_codes};
      PHASE_LIMIT0: read_value = {4'd0, phase_limit[1], 4'd0, phase_limit[0]};
      PHASE_LIMIT1: read_value = {4'd0, phase_limit[3], 4'd0, phase_limit[2]};
      PHASE_LIMIT2: read_value = {4'd0, phase_limit[5], 4'd0, phase_limit[4]};
      CONFIG:       read_value = {14'd0, tx_pattern, 3'd0, vref_middle,
                                  5'd0, dbi_enable, swap};
      CYCLES:       read_value = {8'd0, cycles};
      REQUESTS:     read_value = {24'd0, requests};
      BYTE0:        read_value = {13'd0, rotation[0], 3'd0, vref_code[0], 1'b0, strobe_code[0]};
      BYTE1:        read_value = {13'd0, rotation[1], 3'd0, vref_code[1], 1'b0, strobe_code[1]};
      RANGE0:       read_value = {14'd0, range_mask[0]};
      RANGE1:       read_value = {14'd0, range_mask[1]};
      default:
        if (paddr >= TRIM_FIRST && paddr <= TRIM_LAST && paddr[1:0] == 2'b00)
          for (int k = 0; k < 4; k++)
            read_value[8*k +: 6] = trim[4*group + 4'(k)];
        else
          mapped = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else begin
      prdata  <= psel && !penable && !pwrite ? read_value : prdata;
      pslverr <= psel && !penable && !mapped;
    end

  // ----------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start        <= 1'b0;
      margin_start <= 1'b0;
      acknowledge  <= 1'b0;
      ack_limit    <= 16'd3000;
      margin_codes <= 7'd8;
      phase_limit  <= {12'd256, 12'd128, 12'd64, 12'd1024, 12'd512, 12'd128};
      vref_middle  <= 5'd16;
      swap         <= '0;
      dbi_enable   <= 1'b0;
      tx_pattern   <= '0;
    end else begin
      start        <= write_strobe && paddr == CONTROL && pwdata[0];
      margin_start <= write_strobe && paddr == CONTROL && pwdata[1];
      acknowledge  <= write_strobe && paddr == ACK && pwdata[0];
      if (write_strobe)
        case (paddr)
          ACK_LIMIT:    ack_limit    <= pwdata[15:0];
          MARGIN:       margin_codes <= pwdata[6:0];
          PHASE_LIMIT0: {phase_limit[1], phase_limit[0]} <= {pwdata[27:16], pwdata[11:0]};
          PHASE_LIMIT1: {phase_limit[3], phase_limit[2]} <= {pwdata[27:16], pwdata[11:0]};
          PHASE_LIMIT2: {phase_limit[5], phase_limit[4]} <= {pwdata[27:16], pwdata[11:0]};
          CONFIG: begin
            swap        <= pwdata[1:0];
            dbi_enable  <= pwdata[2];
            vref_middle <= pwdata[12:8];
            tx_pattern  <= pwdata[17:16];
          end
          default: ;
        endcase
    end

endmodule
