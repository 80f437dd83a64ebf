// Self-checking testbench of dt_trim against a monotonic channel table.
`timescale 1ns/1ps

module dt_trim_tb;

  localparam int CHIPS = 130;
  localparam int CHIP_SYMBOL_END = 128;
  localparam int CHIP = 200;            // ns
  localparam int CELL_DELAY = 10;        // ns, input edges lag the clock like a kit cell
  localparam int LATCH_VALID = 70;       // ns, comparator latches valid in chip 128

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_start = 1'b0;
  logic       sym_end;
  logic       cmp_a = 1'b0;
  logic       cmp_b = 1'b0;
  logic [3:0] code;
  logic       trim_done;
  logic       trim_ok;

  int  chip = 0;
  real out_table [16];
  real window_shift = 0.0;               // output change between SAR and window symbols
  bit  cmp_b_stuck_low = 1'b0;
  int  bench_symbol = 0;                 // 0 before a start, 1 to 5 in the search, then normal
  bit  start_pending = 1'b0;             // a start waits for the edge that ends chip 128

  int  passed = 0;
  int  failed = 0;
  int  case_errors = 0;
  int  unknown_outputs = 0;

  dt_trim dut (
    .clk(clk), .rst_n(rst_n), .trim_start(trim_start), .sym_end(sym_end),
    .cmp_a(cmp_a), .cmp_b(cmp_b), .code(code), .trim_done(trim_done), .trim_ok(trim_ok)
  );

  // FRAME
  always #(CHIP / 2) clk = ~clk;

  always @(posedge clk)
    chip <= (chip == CHIPS - 1) ? 0 : chip + 1;

  assign #(CELL_DELAY) sym_end = (chip == CHIP_SYMBOL_END);

  // COMPARATORS
  // Both latches decide in chip 128 against the references of the bench's own
  // schedule and hold their result until the next decision.
  always @(posedge clk)
    if (chip == CHIP_SYMBOL_END - 1) begin
      real out, ref_a, ref_b;
      #(LATCH_VALID);
      out = out_table[code];
      if (bench_symbol >= 1 && bench_symbol <= 4) begin
        ref_a = 0.4;
        ref_b = 0.4;
      end else if (bench_symbol == 5) begin
        ref_a = 0.5;
        ref_b = 0.3;
        out = out + window_shift;
      end else begin
        ref_a = 0.2;
        ref_b = -0.2;
      end
      cmp_a = out > ref_a;
      cmp_b = cmp_b_stuck_low ? 1'b0 : out > ref_b;
    end

  always @(posedge clk)
    if (chip == CHIP_SYMBOL_END && start_pending) begin
      bench_symbol <= 1;
      start_pending <= 1'b0;
    end else if (chip == CHIP_SYMBOL_END && bench_symbol >= 1)
      bench_symbol <= bench_symbol + 1;

  // OUTPUT CHECKS
  // The code may change only at the edge that ends chip 128, or in reset.
  logic [3:0] code_before;

  always @(posedge clk) begin
    code_before = code;
    #1;
    if (rst_n && outputs_unknown()) begin
      unknown_outputs++;
      $display("  unknown output at %0t: code=%b done=%b ok=%b",
               $time, code, trim_done, trim_ok);
    end
    if (rst_n && code !== code_before && chip != CHIP_SYMBOL_END + 1) begin
      case_errors++;
      $display("  code moved from %0d to %0d in chip %0d", code_before, code,
               (chip + CHIPS - 1) % CHIPS);
    end
  end

  // Icarus gives $isunknown of a concatenation as 1, so the outputs are reduced instead.
  function automatic bit outputs_unknown();
    return (^{code, trim_done, trim_ok}) === 1'bx;
  endfunction

  // TABLES
  function automatic void set_linear(real step, real base);
    for (int c = 0; c < 16; c++)
      out_table[c] = step * (c + base);
  endfunction

  // SEQUENCE HELPERS
  // CELL_DELAY into chip target. chip is read 1 ns after the edge, once it has moved.
  task automatic wait_chip(int target);
    do begin
      @(posedge clk);
      #1;
    end while (chip != target);
    #(CELL_DELAY - 1);
  endtask

  // trim_start high from chip start_chip for chips_high chips. The search begins on the
  // edge that ends the next chip 128.
  task automatic pulse_start(int chips_high, int start_chip);
    wait_chip(start_chip);
    trim_start = 1'b1;
    start_pending = 1'b1;
    fork
      begin
        repeat (chips_high) @(posedge clk);
        #(CELL_DELAY) trim_start = 1'b0;
      end
    join_none
  endtask

  task automatic expect_outputs(string what, logic [3:0] code_expected,
                                logic done_expected, logic ok_expected);
    if (code !== code_expected || trim_done !== done_expected || trim_ok !== ok_expected) begin
      case_errors++;
      $display("  %s: code=%0d done=%b ok=%b, expected %0d %b %b", what, code, trim_done,
               trim_ok, code_expected, done_expected, ok_expected);
    end
  endtask

  task automatic finish_case(string name);
    if (case_errors == 0) begin
      passed++;
      $display("  pass");
    end else begin
      failed++;
      $display("  FAIL %s: %0d errors", name, case_errors);
    end
    case_errors = 0;
  endtask

  // One search from a start pulse: the codes after symbols 1 to 5 are given as
  // five hex digits, and two more frames in normal operation must hold the result.
  task automatic run_search(string name, logic [19:0] codes_expected, logic ok_expected,
                            int start_chips = 1, int start_chip = 40);
    logic [3:0] code_expected;
    $display("%s", name);
    pulse_start(start_chips, start_chip);
    wait_chip(CHIP_SYMBOL_END + 1);
    expect_outputs("after start", 4'd8, 1'b0, 1'b0);
    $write("  codes: 8");
    for (int symbol = 1; symbol <= 5; symbol++) begin
      wait_chip(CHIP_SYMBOL_END + 1);
      $write(" %0d", code);
      code_expected = codes_expected[4 * (5 - symbol) +: 4];
      if (symbol < 5)
        expect_outputs($sformatf("symbol %0d", symbol), code_expected, 1'b0, 1'b0);
      else
        expect_outputs("window", code_expected, 1'b1, ok_expected);
    end
    $display(" done=%b ok=%b", trim_done, trim_ok);
    repeat (2) wait_chip(CHIP_SYMBOL_END + 1);
    expect_outputs("hold", codes_expected[3:0], 1'b1, ok_expected);
    bench_symbol = 0;
    finish_case(name);
  endtask

  // CASES
  initial begin
    // reset with known inputs
    $timeformat(-9, 0, " ns", 0);
    $display("reset");
    #1 rst_n = 1'b0;
    #5;
    expect_outputs("in reset", 4'd8, 1'b0, 1'b0);
    if (outputs_unknown()) unknown_outputs++;
    #(3 * CHIP) rst_n = 1'b1;
    #(CHIP);
    expect_outputs("after reset", 4'd8, 1'b0, 1'b0);
    if (outputs_unknown()) unknown_outputs++;
    set_linear(0.037, 3.0);
    wait_chip(CHIP_SYMBOL_END + 1);
    expect_outputs("idle symbol", 4'd8, 1'b0, 1'b0);
    finish_case("reset");

    // out(7) = 0.37 V sits inside the window
    set_linear(0.037, 3.0);
    run_search("settles without window move", 20'h46777, 1'b1);

    // out(5) = 0.24 V and out(6) = 0.45 V: the step is too coarse for the SAR alone
    set_linear(0.03, 3.0);
    for (int c = 6; c < 16; c++) out_table[c] = 0.45 + 0.05 * (c - 6);
    run_search("window move up", 20'h46556, 1'b1);

    // the output grows by 0.15 V after the SAR, so out(7) reads 0.52 V
    set_linear(0.037, 3.0);
    window_shift = 0.15;
    run_search("window move down", 20'h46776, 1'b1);
    window_shift = 0.0;

    // out(0) = 0.55 V
    set_linear(0.11, 5.0);
    run_search("too much gain at code 0", 20'h42100, 1'b0);

    // out(15) = 0.27 V
    set_linear(0.015, 3.0);
    run_search("too little gain at code 15", 20'hCEFFF, 1'b0);

    // a low cmp_b under a high cmp_a is kept at its code and flagged
    set_linear(0.037, 3.0);
    window_shift = 0.15;
    cmp_b_stuck_low = 1'b1;
    run_search("comparator b stuck low", 20'h46777, 1'b0);
    window_shift = 0.0;
    cmp_b_stuck_low = 1'b0;

    // trim_start held high through two frames starts only one search
    set_linear(0.037, 3.0);
    run_search("start held for 300 chips", 20'h46777, 1'b1, 300);

    // a new start after a finished search, on a new table
    set_linear(0.03, 3.0);
    for (int c = 6; c < 16; c++) out_table[c] = 0.45 + 0.05 * (c - 6);
    run_search("restart after a finished search", 20'h46556, 1'b1);

    // starts late in a frame and between frames after a finished search: the frame under way
    // ends at the old code, and SAR symbol 1 is the next whole frame
    set_linear(0.037, 3.0);
    run_search("start in chip 127 after a finished search", 20'h46777, 1'b1, 1, 127);
    set_linear(0.03, 3.0);
    for (int c = 6; c < 16; c++) out_table[c] = 0.45 + 0.05 * (c - 6);
    run_search("start in chip 120 after a finished search", 20'h46556, 1'b1, 1, 120);
    set_linear(0.037, 3.0);
    run_search("start in chip 129 after a finished search", 20'h46777, 1'b1, 1, 129);

    // a start in the third frame of a search begins again at code 8 when that frame ends
    $display("restart during a search");
    set_linear(0.11, 5.0);
    pulse_start(1, 40);
    wait_chip(CHIP_SYMBOL_END + 1);
    $write("  codes: 8");
    repeat (2) begin
      wait_chip(CHIP_SYMBOL_END + 1);
      $write(" %0d", code);
    end
    $display(", search abandoned");
    expect_outputs("two symbols", 4'd2, 1'b0, 1'b0);
    finish_case("restart during a search");
    set_linear(0.037, 3.0);
    run_search("restarted search", 20'h46777, 1'b1);

    // asynchronous reset during a search
    $display("reset during a search");
    set_linear(0.015, 3.0);
    pulse_start(1, 40);
    wait_chip(CHIP_SYMBOL_END + 1);
    wait_chip(60);
    #37 rst_n = 1'b0;
    #1;
    expect_outputs("in reset", 4'd8, 1'b0, 1'b0);
    wait_chip(70);
    rst_n = 1'b1;
    bench_symbol = 0;
    repeat (2) wait_chip(CHIP_SYMBOL_END + 1);
    expect_outputs("after reset", 4'd8, 1'b0, 1'b0);
    finish_case("reset during a search");

    if (unknown_outputs > 0) failed++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1);
    $finish(0);
  end

endmodule
