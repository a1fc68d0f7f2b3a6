// ------------------------------------------------------------------
// hardix_vref_train.sv  Ladder code with the widest strobe window
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hardix_vref_train #(
  parameter int SURVEY = 4,   // ladder codes between survey points
  parameter int FINE   = 2    // codes either side of the survey's best
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       halt,

  input  logic       load,        // ladder to its middle code
  input  logic [4:0] middle,
  input  logic       start,
  input  logic [6:0] middle_low,  // window at the middle code, from the sweep
  input  logic [6:0] middle_high,
  output logic [4:0] vref,
  output logic       busy,
  output logic       done,
  output logic       no_range,
  output logic [6:0] best_low,
  output logic [6:0] best_high,

  // fine edge search of the eye trainer
  output logic       search_start,
  output logic [6:0] search_low,
  output logic [6:0] search_high,
  output logic       search_high_first,
  input  logic       search_done,
  input  logic       search_found,
  input  logic       search_cut,
  input  logic [6:0] search_edge_low,
  input  logic [6:0] search_edge_high
);

  // The vertical opening is far wider than the ladder's span, so every
  // code passes and a pass or fail sweep would land on the middle code.
  // The strobe window narrows either side of the data centre, so the
  // centre of the widest ladder codes is taken. Widths come in whole
  // codes and stay flat over several ladder codes near the top, so the
  // survey walks out from the middle on both sides until the window is
  // clearly narrower, and the fine search is centred on the flat top.
  //
  // The window of eye training can open past code 0 at other ladder codes.
  // Its width is then unknown, and the codes nearest the data centre would
  // read as closed. The search therefore moves once to the next window at
  // the middle code and starts the survey again, so that every width
  // belongs to one window. Windows also move along the line with the
  // ladder code, so each search starts from the edges at a nearby code.
  typedef enum logic [3:0] {
    IDLE, MEASURE, RESTART, DOWN, UP, PLATEAU, FINE_NEXT, FINE_ADVANCE, PICK,
    EARLIER, FINAL
  } stage_t;

  stage_t      stage, after;
  logic [31:0] known;
  logic [7:0]  width [32];
  logic [6:0]  low_edge [32];
  logic [6:0]  high_edge [32];
  logic [6:0]  last_low, last_high;
  logic [7:0]  widest;
  logic [4:0]  scan, top_first, top_last;
  logic [4:0]  fine_first, fine_last, fine_code;
  logic [7:0]  fine_widest;
  logic [4:0]  plateau_first, plateau_last;
  logic [7:0]  measured;

  // window of eye training, and whether the survey has left it
  logic [6:0]  first_low, first_high;
  logic        moved;
  logic [7:0]  first_width, next_start, next_reach;

  assign first_width = 8'(first_high) - 8'(first_low) + 8'd1;
  assign next_start  = 8'(first_high) + 8'd1 + (first_width >> 1);
  assign next_reach  = 8'(first_high) + 8'd1 + first_width;

  // One read port on the edge tables. Every stage reads them at one code
  // at most: the middle code at the survey's turn, the lowest code of the
  // flat top on the plateau, and the current ladder code otherwise. The
  // width table keeps a port for each of its addresses, because its reads
  // decide the next ladder code within the same word.
  logic [4:0] edge_at;
  logic [6:0] low_read, high_read;

  // flat top of the survey, with the code being scanned
  logic       on_top;
  logic [4:0] top_middle;

  // The plateau reads the edges only at its last code, 31, which is never
  // below top_first, so the lowest code of the flat top is top_first there.
  always_comb begin
    case (stage)
      DOWN:    edge_at = middle;
      PLATEAU: edge_at = top_first;
      default: edge_at = vref;
    endcase
  end

  assign low_read   = low_edge[edge_at];
  assign high_read  = high_edge[edge_at];

  assign on_top     = known[scan] && width[scan] == widest;
  // middle of the flat top, taken at the plateau's last code, 31, where
  // the code being scanned can only be the top's new highest
  assign top_middle = on_top ? 5'((6'(top_first) + 6'd31) >> 1)
                             : 5'((6'(top_first) + 6'(top_last)) >> 1);

  // widest codes of the fine range, with the code being picked
  logic [7:0] widest_next;
  logic [4:0] first_next, last_next;

  always_comb begin
    widest_next = fine_widest;
    first_next  = plateau_first;
    last_next   = plateau_last;
    if (width[fine_code] > fine_widest) begin
      widest_next = width[fine_code];
      first_next  = fine_code;
      last_next   = fine_code;
    end else if (width[fine_code] == fine_widest)
      last_next = fine_code;
  end

  assign measured = search_found ? 8'(search_edge_high) - 8'(search_edge_low) + 8'd1 : 8'd0;
  assign busy     = stage != IDLE;

  function automatic logic [4:0] step_from(input logic [4:0] ladder, input logic up,
                                           input int distance);
    if (up)
      return ladder <= 5'(31 - distance) ? ladder + 5'(distance) : 5'd31;
    else
      return ladder >= 5'(distance) ? ladder - 5'(distance) : 5'd0;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage         <= IDLE;
      after         <= IDLE;
      known         <= '0;
      for (int i = 0; i < 32; i++) begin
        width[i]     <= '0;
        low_edge[i]  <= '0;
        high_edge[i] <= '0;
      end
      search_high_first <= 1'b0;
      vref          <= 5'd16;
      last_low      <= '0;
      last_high     <= '0;
      widest        <= '0;
      scan          <= '0;
      top_first     <= '0;
      top_last      <= '0;
      fine_first    <= '0;
      fine_last     <= '0;
      fine_code     <= '0;
      fine_widest   <= '0;
      plateau_first <= '0;
      plateau_last  <= '0;
      search_start  <= 1'b0;
      search_low    <= '0;
      search_high   <= '0;
      done          <= 1'b0;
      no_range      <= 1'b0;
      best_low      <= '0;
      best_high     <= '0;
      first_low     <= '0;
      first_high    <= '0;
      moved         <= 1'b0;
    end else begin
      search_start <= 1'b0;
      done         <= 1'b0;

      if (load && stage == IDLE)
        vref <= middle;

      if (halt)
        stage <= IDLE;
      else
        case (stage)
          IDLE:
            if (start) begin
              known         <= 32'(1) << middle;
              width[middle] <= 8'(middle_high) - 8'(middle_low) + 8'd1;
              low_edge[middle]  <= middle_low;
              high_edge[middle] <= middle_high;
              search_high_first <= 1'b1;
              widest        <= 8'(middle_high) - 8'(middle_low) + 8'd1;
              last_low      <= middle_low;
              last_high     <= middle_high;
              first_low     <= middle_low;
              first_high    <= middle_high;
              moved         <= 1'b0;
              no_range      <= 1'b0;
              stage         <= RESTART;
            end

          // One fine edge search at the current ladder code
          MEASURE:
            if (search_done) begin
              // the code now rests at the edge searched last, which the
              // next search takes first
              search_high_first <= !search_high_first;
              if (search_cut && !moved) begin
                // Next window at the middle code. Its low edge is searched
                // from half a width above the first window, so that a gap
                // of up to one width costs at most half a width of probes.
                moved             <= 1'b1;
                known             <= '0;
                widest            <= '0;
                vref              <= middle;
                search_low        <= next_start > 8'd127 ? 7'd127 : 7'(next_start);
                search_high       <= next_reach > 8'd127 ? 7'd127 : 7'(next_reach);
                search_high_first <= 1'b0;
                search_start      <= 1'b1;
                after             <= RESTART;
              end else begin
                known[vref]     <= 1'b1;
                width[vref]     <= measured;
                low_edge[vref]  <= search_edge_low;
                high_edge[vref] <= search_edge_high;
                if (measured > widest)
                  widest <= measured;
                if (search_found) begin
                  last_low  <= search_edge_low;
                  last_high <= search_edge_high;
                end
                stage <= after;
              end
            end

          // Survey from the middle code, first in the window of eye
          // training and again in the next window after a cut
          RESTART:
            if (width[middle] == '0) begin
              stage    <= IDLE;
              done     <= 1'b1;
              no_range <= 1'b1;
            end else if (middle == '0)
              stage <= UP;
            else begin
              vref         <= step_from(middle, 1'b0, SURVEY);
              search_low   <= last_low;
              search_high  <= last_high;
              search_start <= 1'b1;
              stage        <= MEASURE;
              after        <= DOWN;
            end

          // Survey below the middle, then above it
          DOWN:
            if (vref == '0 || width[vref] + 8'd2 <= widest) begin
              if (middle == 5'd31) begin
                stage     <= PLATEAU;
                scan      <= '0;
                top_first <= 5'd31;
                top_last  <= '0;
              end else begin
                vref         <= step_from(middle, 1'b1, SURVEY);
                search_low   <= low_read;
                search_high  <= high_read;
                search_start <= 1'b1;
                stage        <= MEASURE;
                after        <= UP;
              end
            end else begin
              vref         <= step_from(vref, 1'b0, SURVEY);
              search_low   <= last_low;
              search_high  <= last_high;
              search_start <= 1'b1;
              stage        <= MEASURE;
            end

          UP:
            if (vref == 5'd31 || width[vref] + 8'd2 <= widest) begin
              stage     <= PLATEAU;
              scan      <= '0;
              top_first <= 5'd31;
              top_last  <= '0;
            end else begin
              vref         <= step_from(vref, 1'b1, SURVEY);
              search_low   <= last_low;
              search_high  <= last_high;
              search_start <= 1'b1;
              stage        <= MEASURE;
            end

          // Survey codes at the widest width bound the flat top
          PLATEAU: begin
            if (on_top) begin
              if (scan < top_first) top_first <= scan;
              if (scan > top_last)  top_last  <= scan;
            end
            scan <= scan + 1'b1;
            if (scan == 5'd31) begin
              last_low   <= low_read;
              last_high  <= high_read;
              fine_first <= step_from(top_middle, 1'b0, FINE);
              fine_last  <= step_from(top_middle, 1'b1, FINE);
              fine_code  <= step_from(top_middle, 1'b0, FINE);
              stage      <= FINE_NEXT;
            end
          end

          FINE_NEXT:
            if (!known[fine_code]) begin
              vref         <= fine_code;
              search_low   <= last_low;
              search_high  <= last_high;
              search_start <= 1'b1;
              stage        <= MEASURE;
              after        <= FINE_ADVANCE;
            end else
              stage <= FINE_ADVANCE;

          FINE_ADVANCE:
            if (fine_code == fine_last) begin
              fine_code   <= fine_first;
              fine_widest <= '0;
              stage       <= PICK;
            end else begin
              fine_code <= fine_code + 1'b1;
              stage     <= FINE_NEXT;
            end

          // Centre of the widest codes of the fine range
          PICK: begin
            fine_widest   <= widest_next;
            plateau_first <= first_next;
            plateau_last  <= last_next;
            if (fine_code == fine_last) begin
              vref  <= 5'((6'(first_next) + 6'(last_next) + 6'd1) >> 1);
              stage <= FINAL;
              if (moved) begin
                search_low   <= first_low;
                search_high  <= first_high;
                search_start <= 1'b1;
                stage        <= EARLIER;
              end
            end else
              fine_code <= fine_code + 1'b1;
          end

          // After a move the window of eye training may still be whole
          // at the chosen code, and it has the least delay.
          EARLIER:
            if (search_done) begin
              search_high_first <= !search_high_first;
              if (search_found) begin
                low_edge[vref]  <= search_edge_low;
                high_edge[vref] <= search_edge_high;
              end
              stage <= FINAL;
            end

          // Every code of the fine range has been searched, so the edges
          // at the chosen code are already known.
          FINAL: begin
            stage     <= IDLE;
            done      <= 1'b1;
            best_low  <= low_read;
            best_high <= high_read;
            no_range  <= width[vref] == '0 || vref == 5'd0 || vref == 5'd31;
          end

          default: stage <= IDLE;
        endcase
    end

endmodule
