// Retention trim search

`timescale 1ns / 1ps

module trim_search #(
    parameter int WORDS = 16,
    parameter int BITS = 16,
    parameter int ADDR_BITS = 4,
    // 19 bits hold 524,287 cycles, 10.5 ms at 50 MHz: about twice the 4.88 ms that VVDD takes to
    // settle in entry at ss, 1.62 V, 125 C, code 0, the slowest entry measured
    parameter int DWELL_BITS = 19
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [DWELL_BITS-1:0] dwell_cycles,
    input  logic [BITS-1:0]       mem_dout,
    output logic                  mem_en,
    output logic                  mem_we,
    output logic [ADDR_BITS-1:0]  mem_addr,
    output logic [BITS-1:0]       mem_din,
    output logic                  ret,
    output logic [2:0]            trim,
    output logic                  busy,
    output logic                  done,
    output logic [2:0]            code,
    output logic                  error
);

  typedef enum logic [2:0] {IDLE, WRITE, SLEEP, WAKE, READ, CHECK, FINISH} state_t;

  state_t                state;
  logic [2:0]            try_code;
  logic                  inverse;
  logic                  any_pass;
  logic [2:0]            lowest_pass;
  logic [ADDR_BITS:0]    count;
  logic [DWELL_BITS-1:0] dwell;
  logic                  mismatch;
  logic [1:0]            read_valid;
  logic [ADDR_BITS-1:0]  read_addr [2];

  // checkerboard word for an address and pattern
  function automatic logic [BITS-1:0] pattern_word(input logic [ADDR_BITS-1:0] address, input logic invert);
    logic [BITS-1:0] word;
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      word[bit_index] = bit_index[0] ^ address[0] ^ invert;
    return word;
  endfunction

  assign busy = state != IDLE && state != FINISH;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      try_code    <= 3'd7;
      inverse     <= 1'b0;
      any_pass    <= 1'b0;
      lowest_pass <= 3'd7;
      count       <= '0;
      dwell       <= '0;
      mismatch    <= 1'b0;
      read_valid  <= '0;
      read_addr[0] <= '0;
      read_addr[1] <= '0;
      mem_en      <= 1'b0;
      mem_we      <= 1'b0;
      mem_addr    <= '0;
      mem_din     <= '0;
      ret         <= 1'b0;
      trim        <= 3'd7;
      done        <= 1'b0;
      code        <= 3'd7;
      error       <= 1'b0;
    end else begin
      // compare the word read two edges ago, since the macro samples its inputs one edge after they change
      read_valid   <= {read_valid[0], 1'b0};
      read_addr[1] <= read_addr[0];
      if (read_valid[1] && mem_dout != pattern_word(read_addr[1], inverse))
        mismatch <= 1'b1;

      case (state)
        IDLE: begin
          if (start) begin
            state    <= WRITE;
            try_code <= 3'd7;
            inverse  <= 1'b0;
            any_pass <= 1'b0;
            count    <= '0;
            done     <= 1'b0;
            error    <= 1'b0;
          end
        end

        // write every word of the pattern
        WRITE: begin
          if (count < WORDS) begin
            mem_en   <= 1'b1;
            mem_we   <= 1'b1;
            mem_addr <= count[ADDR_BITS-1:0];
            mem_din  <= pattern_word(count[ADDR_BITS-1:0], inverse);
            count    <= count + 1'b1;
          end else begin
            mem_en <= 1'b0;
            mem_we <= 1'b0;
            ret    <= 1'b1;
            trim   <= try_code;
            dwell  <= dwell_cycles;
            state  <= SLEEP;
          end
        end

        // hold retention for the dwell, at least one cycle
        SLEEP: begin
          if (dwell > 1) begin
            dwell <= dwell - 1'b1;
          end else begin
            ret   <= 1'b0;
            state <= WAKE;
          end
        end

        WAKE: begin
          count    <= '0;
          mismatch <= 1'b0;
          state    <= READ;
        end

        // read every word back
        READ: begin
          if (count < WORDS) begin
            mem_en     <= 1'b1;
            mem_we     <= 1'b0;
            mem_addr   <= count[ADDR_BITS-1:0];
            read_addr[0] <= count[ADDR_BITS-1:0];
            read_valid   <= {read_valid[0], 1'b1};
            count      <= count + 1'b1;
          end else begin
            mem_en <= 1'b0;
            state  <= CHECK;
          end
        end

        // decide the code after both patterns
        CHECK: begin
          count <= '0;
          if (read_valid == 2'b00) begin
            if (mismatch) begin
              state <= FINISH;
              if (!any_pass || lowest_pass == 3'd7) begin
                code  <= 3'd7;
                error <= 1'b1;
              end else begin
                code <= lowest_pass + 1'b1;
              end
            end else if (!inverse) begin
              inverse <= 1'b1;
              state   <= WRITE;
            end else begin
              any_pass    <= 1'b1;
              lowest_pass <= try_code;
              inverse     <= 1'b0;
              if (try_code == 3'd0) begin
                code  <= 3'd1;
                state <= FINISH;
              end else begin
                try_code <= try_code - 1'b1;
                state    <= WRITE;
              end
            end
          end
        end

        FINISH: begin
          trim <= code;
          done <= 1'b1;
          if (start) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
