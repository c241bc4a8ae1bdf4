// Trim search self-checking bench

`timescale 1ns / 1ps

module tb_trim_search;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [18:0] dwell_cycles = 19'd4;
  logic [15:0] mem_dout;
  logic        mem_en, mem_we, ret, busy, done, error;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din;
  logic [2:0]  trim, code;
  int          failures = 0;
  int          checks = 0;

  always #10 clk = ~clk;

  trim_search dut (.*);

  search_memory memory (
      .clk(clk), .en(mem_en), .we(mem_we), .addr(mem_addr), .din(mem_din),
      .ret(ret), .trim(trim), .dout(mem_dout)
  );

  task automatic expect_equal(input string what, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end else begin
      $display("ok   %s: %0d", what, got);
    end
  endtask

  // run one search on a outcomes, outcomes listed from code 0 upward
  task automatic run_case(input string name, input string outcomes, input int dwell, input int loss,
                          input int want_code, input int want_error);
    memory.set_outcomes(outcomes);
    memory.loss_cycles = loss;
    memory.shortest_dwell = 1 << 30;
    dwell_cycles = dwell[18:0];
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    // at most 16 retentions, each the dwell and about 60 cycles of writing and reading
    for (int cycle = 0; cycle < 16 * (dwell + 100) + 2000 && !done; cycle++) @(negedge clk);
    expect_equal({name, " finished"}, done, 1);
    expect_equal({name, " code"}, code, want_code);
    expect_equal({name, " error"}, error, want_error);
    expect_equal({name, " trim left at code"}, trim, want_code);
    expect_equal({name, " unevaluated entries"}, memory.unknown_entries, 0);
    checks++;
    if (memory.shortest_dwell < dwell) begin
      failures++;
      $display("FAIL %s: retention held %0d cycles, dwell is %0d", name, memory.shortest_dwell, dwell);
    end
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  initial begin
    // check reset values
    #1;
    repeat (2) @(negedge clk);
    checks++;
    if ($isunknown({mem_en, mem_we, mem_addr, mem_din, ret, trim, busy, done, code, error})) begin
      failures++;
      $display("FAIL reset: an output is unknown");
    end
    rst_n = 1'b1;
    @(negedge clk);

    //        code  0 1 2 3 4 5 6 7, two letters each: checkerboard, inverse
    run_case("all pass",          "PPPPPPPPPPPPPPPP", 4, 0, 1, 0);
    run_case("all fail",          "XXXXXXXXXXXXXXFF", 4, 0, 7, 1);
    run_case("code 7 only",       "XXXXXXXXXXXXFFPP", 4, 0, 7, 1);
    run_case("fail at code 2",    "XXXXFFPPPPPPPPPP", 4, 0, 4, 0);
    run_case("inverse fails at 3","XXXXXXPFPPPPPPPP", 4, 0, 5, 0);
    run_case("non-monotone",      "PPPPPPPPPPPPFFPP", 4, 0, 7, 1);
    run_case("fail at 5 only",    "PPPPPPPPPPFFPPPP", 4, 0, 7, 0);
    run_case("fail at code 0",    "FFPPPPPPPPPPPPPP", 4, 0, 2, 0);
    run_case("guard reaches 7",   "XXXXXXXXXXFFPPPP", 4, 0, 7, 0);

    // the inverse fails where the checkerboard passed, at the first code below 7
    run_case("pattern 1 fails first", "XXXXXXXXXXXXPFPP", 4, 0, 7, 1);
    expect_equal("pattern 1 fails first, retentions at code 6", memory.visits[6], 2);

    // the search stops at the first failing code and tries nothing below it
    run_case("only code 7 passes", "FFFFFFFFFFFFFFPP", 4, 0, 7, 1);
    expect_equal("only code 7 passes, retentions at code 6", memory.visits[6], 1);
    expect_equal("only code 7 passes, retentions at code 5", memory.visits[5], 0);

    // both patterns are tried at code 0, and the guard step keeps code 1
    run_case("code 0 passes",     "PPPPPPPPPPPPPPPP", 4, 0, 1, 0);
    expect_equal("code 0 passes, retentions at code 0", memory.visits[0], 2);

    // a dwell shorter than the array's loss time passes codes that lose data later
    run_case("short dwell",       "FFFFFFPPPPPPPPPP", 8, 50, 1, 0);
    run_case("long dwell",        "FFFFFFPPPPPPPPPP", 64, 50, 4, 0);

    // a dwell past 16 bits, longer than the ss entry at 125 C needs, is held in full: a 16-bit
    // counter would keep 70,000 mod 65,536 = 4,464 cycles and pass codes 0 to 2
    run_case("dwell past 16 bits", "FFFFFFPPPPPPPPPP", 70000, 65600, 4, 0);

    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "trim search bench failed");
    $finish;
  end

endmodule
