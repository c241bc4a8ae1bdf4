// Memory stand-in with a outcomes of retention outcomes

`timescale 1ns / 1ps

module search_memory #(
    parameter int WORDS = 16,
    parameter int BITS = 16,
    parameter int ADDR_BITS = 4
) (
    input  logic                 clk,
    input  logic                 en,
    input  logic                 we,
    input  logic [ADDR_BITS-1:0] addr,
    input  logic [BITS-1:0]      din,
    input  logic                 ret,
    input  logic [2:0]           trim,
    output logic [BITS-1:0]      dout
);

  localparam logic [1:0] PASS = 2'd0, FAIL = 2'd1, UNKNOWN = 2'd2;

  logic [BITS-1:0] words [WORDS];
  logic [1:0]      outcome [16];
  int              loss_cycles = 0;
  int              ret_cycles = 0;
  int              shortest_dwell = 1 << 30;
  int              unknown_entries = 0;
  int              visits [8];
  logic            sleeping = 1'b0;
  logic [2:0]      sleep_code;

  // load one outcome per code and pattern: index 2 * code + pattern
  task automatic set_outcomes(input string outcomes);
    for (int index = 0; index < 16; index++) begin
      case (outcomes[index])
        "P": outcome[index] = PASS;
        "F": outcome[index] = FAIL;
        "X": outcome[index] = UNKNOWN;
        default: $fatal(1, "search_memory: outcomes character %0d is '%c', not P, F or X", index, outcomes[index]);
      endcase
    end
    if (outcomes.len() != 16)
      $fatal(1, "search_memory: the outcomes holds %0d entries, not 16", outcomes.len());
    foreach (visits[code]) visits[code] = 0;
  endtask

  function automatic logic [BITS-1:0] checkerboard(input int address, input logic invert);
    logic [BITS-1:0] word;
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      word[bit_index] = bit_index[0] ^ address[0] ^ invert;
    return word;
  endfunction

  // decide what the array kept at wake
  task automatic wake_up();
    int pattern;
    pattern = words[0] == checkerboard(0, 1'b0) ? 0 : words[0] == checkerboard(0, 1'b1) ? 1 : -1;
    if (ret_cycles < shortest_dwell) shortest_dwell = ret_cycles;
    visits[sleep_code]++;
    if (pattern < 0) begin
      $display("search_memory: the array held neither pattern at entry");
      unknown_entries++;
    end else if (outcome[2 * sleep_code + pattern] == UNKNOWN) begin
      $display("search_memory: code %0d pattern %0d was never evaluated", sleep_code, pattern);
      unknown_entries++;
    end else if (outcome[2 * sleep_code + pattern] == FAIL && ret_cycles >= loss_cycles) begin
      words[WORDS / 2][0] = ~words[WORDS / 2][0];
    end
  endtask

  always @(posedge clk) begin
    if (ret) begin
      if (!sleeping) sleep_code = trim;
      sleeping = 1'b1;
      ret_cycles++;
    end else begin
      if (sleeping) wake_up();
      sleeping = 1'b0;
      ret_cycles = 0;
      if (en && we) words[addr] = din;
      if (en && !we) dout <= #2 words[addr];
    end
  end

endmodule
