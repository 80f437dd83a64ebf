// Trim search of the dawn-trim gain code: four SAR symbols, then one window symbol.
`timescale 1ns/1ps

module dt_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_start,
  input  logic       sym_end,
  input  logic       cmp_a,       // output above the upper threshold
  input  logic       cmp_b,       // output above the lower threshold
  output logic [3:0] code,
  output logic       trim_done,
  output logic       trim_ok
);

  localparam logic [3:0] CODE_START = 4'd8;
  localparam logic [2:0] SYMBOL_IDLE = 3'd0;
  localparam logic [2:0] SYMBOL_WINDOW = 3'd5;

  logic [2:0] symbol;              // symbol of the next sym_end, 1 to 5, or idle
  logic       start_previous;      // trim_start at the last edge with sym_end low
  logic       start;
  logic       start_pending;       // a start waits for the edge that ends chip 128
  logic [1:0] bit_index;
  logic [3:0] code_sar;
  logic [3:0] code_window;
  logic       window_ok;

  // START REQUEST
  // A rising trim_start is held until the edge that ends chip 128, so that the
  // code never moves inside a frame and SAR symbol 1 is a whole frame at code 8.
  // A level held high through a frame cannot restart the search under way.
  assign start = trim_start && !sym_end && !start_previous;

  // SAR STEP
  assign bit_index = 2'(3'd4 - symbol);

  always_comb begin
    code_sar = code;
    if (cmp_a)
      code_sar[bit_index] = 1'b0;
    if (bit_index != 2'd0)
      code_sar[bit_index - 2'd1] = 1'b1;
  end

  // WINDOW STEP
  always_comb begin
    code_window = code;
    window_ok = 1'b1;
    case ({cmp_a, cmp_b})
      2'b11:
        if (code == 4'd0) window_ok = 1'b0;
        else code_window = code - 4'd1;
      2'b00:
        if (code == 4'd15) window_ok = 1'b0;
        else code_window = code + 4'd1;
      2'b10:
        window_ok = 1'b0;
      default: ;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= CODE_START;
      trim_done <= 1'b0;
      trim_ok <= 1'b0;
      symbol <= SYMBOL_IDLE;
      start_previous <= 1'b0;
      start_pending <= 1'b0;
    end else begin
      if (!sym_end)
        start_previous <= trim_start;
      if (start)
        start_pending <= 1'b1;

      if (sym_end && start_pending) begin
        code <= CODE_START;
        trim_done <= 1'b0;
        trim_ok <= 1'b0;
        symbol <= 3'd1;
        start_pending <= 1'b0;
      end else if (sym_end && symbol == SYMBOL_WINDOW) begin
        code <= code_window;
        trim_done <= 1'b1;
        trim_ok <= window_ok;
        symbol <= SYMBOL_IDLE;
      end else if (sym_end && symbol != SYMBOL_IDLE) begin
        code <= code_sar;
        symbol <= symbol + 3'd1;
      end
    end
  end

endmodule
