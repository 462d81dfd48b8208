`timescale 1ns / 1ps

module trim_search;

  localparam int CYCLE_LIMIT = 1000;

  logic clk;
  logic rst_n;
  logic start;
  logic busy;
  logic done;
  logic [2:0] code;
  logic [1:0] outcome;
  logic CEN;
  logic WEN;
  logic [3:0] A;
  logic [15:0] D;
  logic [2:0] TRIM;
  logic [15:0] Q;

  queltra_trim engine (.*);
  queltra_behav macro (.CLK(clk), .CEN, .WEN, .A, .D, .TRIM, .Q);

  initial clk = 1'b0;
  always #5 clk = ~clk;

  initial begin
    int cycles;

    // a missing probability would silently read as 0
    if (!$test$plusargs("seed=")) $fatal(1, "no +seed");
    for (int index = 0; index < 8; index++)
      if (!$test$plusargs($sformatf("p_bit%0d=", index))) $fatal(1, "no +p_bit%0d", index);

    start = 1'b0;
    rst_n = 1'b1;
    #2 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) $fatal(1, "no result within %0d cycles", CYCLE_LIMIT);
    if (^{code, outcome} === 1'bx) $fatal(1, "unknown result: code %b outcome %b", code, outcome);

    $display("code = %0d", code);
    $display("outcome = %0d", outcome);
    $write("errors =");
    for (int index = 0; index < 8 && macro.reads[index] > 0; index++) $write(" %0d", macro.flips[index]);
    $write("\n");
    $finish;
  end

endmodule
