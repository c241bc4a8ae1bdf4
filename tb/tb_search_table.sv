// Trim search driven by measured retention outcomes

`timescale 1ns / 1ps

module tb_search_table;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [18:0] dwell_cycles = 19'd4;
  logic [15:0] mem_dout;
  logic        mem_en, mem_we, ret, busy, done, error;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din;
  logic [2:0]  trim, code;
  string       outcomes;

  always #10 clk = ~clk;

  trim_search dut (.*);

  search_memory memory (
      .clk(clk), .en(mem_en), .we(mem_we), .addr(mem_addr), .din(mem_din),
      .ret(ret), .trim(trim), .dout(mem_dout)
  );

  initial begin
    if (!$value$plusargs("outcomes=%s", outcomes))
      $fatal(1, "give +outcomes=<16 letters P, F or X, two per code from code 0>");
    memory.set_outcomes(outcomes);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int cycle = 0; cycle < 20000 && !done; cycle++) @(negedge clk);
    if (!done) $fatal(1, "the search did not finish");
    if (memory.unknown_entries != 0) $fatal(1, "the search asked for an outcome that was not evaluated");
    $display("kept_code = %0d", code);
    $display("trim_error = %0d", error);
    $finish;
  end

endmodule
