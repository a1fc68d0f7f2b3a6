// ------------------------------------------------------------------
// tb_strobe_decoder.sv  Thermometer decoder over every code
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_strobe_decoder;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [6:0]   code = '0;
  logic [126:0] units;
  logic [126:0] previous;
  int           passed = 0;
  int           failed = 0;

  hardix_strobe_decoder decoder (.*);

  always #3.333 clk = ~clk;

  function automatic int ones(input logic [126:0] value);
    int count = 0;
    for (int unit = 0; unit < 127; unit++)
      count += int'(value[unit]);
    return count;
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("fail: %s", what);
    end
  endtask

  initial begin
    // reset
    code = 7'd93;
    repeat (2) @(posedge clk);
    #1 check(units === '0, "units not cleared in reset");
    rst_n = 1'b1;

    // every code, stepping up one unit a word
    for (int value = 0; value < 128; value++) begin
      previous = units;
      code = 7'(value);
      @(posedge clk);
      #1;
      check(ones(units) == value, $sformatf("code %0d turns on %0d units", value, ones(units)));
      if (value > 0)
        check(units[value - 1] === 1'b1, $sformatf("code %0d leaves unit %0d off", value, value));
      if (value < 127)
        check(units[value] === 1'b0, $sformatf("code %0d turns on unit %0d", value, value + 1));
      if (value > 0)
        check(ones(units ^ previous) == 1, $sformatf("step to %0d changes %0d wires", value, ones(units ^ previous)));
    end

    // and down again
    for (int value = 126; value >= 0; value--) begin
      previous = units;
      code = 7'(value);
      @(posedge clk);
      #1;
      check(ones(units) == value && ones(units ^ previous) == 1,
            $sformatf("step down to %0d gives %0d units", value, ones(units)));
    end

    // a code that changes between edges takes effect only on the edge
    code = 7'd40;
    @(posedge clk);
    #1 code = 7'd41;
    #1 check(ones(units) == 40, "units follow the code before the clock edge");
    @(posedge clk);
    #1 check(ones(units) == 41, "units miss the code after the clock edge");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
