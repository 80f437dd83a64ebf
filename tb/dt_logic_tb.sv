// Self-checking testbench of dt_trim on the channel model, over the logic cases' parameter sets.
`timescale 1ns/1ps

module dt_logic_tb;

  `include "dt_channel_bench.svh"

  localparam int PINS_VALID = 130;        // ns into chip 128, after clk_cmp has fallen
  localparam real TOLERANCE = 1e-9;       // V, clocked path against symbol_output
  localparam real CLIP_SHARE = 0.99;      // share of the swing that counts as clipped

  // EVENTS
  localparam int KEEP = 0, UP = 1, DOWN = 2, CODE0 = 3, CODE15 = 4, CROSSED = 5, OUTSIDE = 6,
                 CLIPPED = 7, SEEN = 8, RESTART = 9, LATE_START = 10, REPEAT = 11, POSITIVE = 12,
                 NEGATIVE = 13;
  localparam int EVENTS = 14;

  // The reset test drives dt_trim's clock and inputs itself, and a swapped bench crosses
  // the latches.
  bit   swap_wires = 1'b0;
  bit   swap_refs = 1'b0;
  bit   force_clock = 1'b0;
  bit   force_control = 1'b0;
  bit   force_compare = 1'b0;
  logic clk_forced, start_forced, sym_end_forced, cmp_a_forced, cmp_b_forced;

  wire clk_trim = force_clock ? clk_forced : clk;
  wire start_trim = force_control ? start_forced : trim_start;
  wire sym_end_trim = force_control ? sym_end_forced : sym_end;
  wire cmp_a_trim = force_compare ? cmp_a_forced : (swap_wires ? cmp_b : cmp_a);
  wire cmp_b_trim = force_compare ? cmp_b_forced : (swap_wires ? cmp_a : cmp_b);

  dt_trim trim (
    .clk(clk_trim), .rst_n(rst_n), .trim_start(start_trim), .sym_end(sym_end_trim),
    .cmp_a(cmp_a_trim), .cmp_b(cmp_b_trim), .code(code), .trim_done(trim_done), .trim_ok(trim_ok)
  );

  // TALLIES
  int  failures = 0;
  int  unknown_outputs = 0;
  int  case_failures;
  int  events [EVENTS];
  bit  wanted [EVENTS];
  string case_name;

  // SEARCH RULE STATE
  // The datasheet's rule, stepped on the decisions of the model's comparators at the same outputs.
  logic [3:0] rule_code = 4'd8;
  int         rule_symbol = 0;            // symbol of the next sym_end, 1 to 5, or 0 when idle
  bit         rule_done = 1'b0;
  bit         rule_ok = 1'b0;
  bit         rule_pending = 1'b0;        // a start waits for the edge that ends chip 128
  bit         rule_started = 1'b0;        // a start took effect on that edge of this frame
  bit         rule_restarted = 1'b0;      // and abandoned a search under way

  // FRAME STATE
  real        step_now = 0.01;
  int         sign_now = 1;
  real        step_next = 0.01;
  int         sign_next = 1;
  bit         start_sampled = 1'b0;       // trim_start high on the edge that ends this chip
  real        frame_out;
  real        frame_step;
  int         frame_sign;
  logic [3:0] frame_code;                 // the rule's code during the integration
  logic [3:0] frame_code_trim;            // dt_trim's
  bit         frame_mixed;                // a reset moved the code during the integration
  bit         frame_mismatch;
  real        frame_ref_a;
  real        frame_ref_b;
  logic       frame_pin_a;
  logic       frame_pin_b;
  bit         checks_on = 1'b0;
  logic [3:0] code_last;                  // dt_trim's code after the previous chip's edge
  bit         reset_seen = 1'b1;          // rst_n fell since that edge

  always @(negedge rst_n) reset_seen = 1'b1;

  // RESULTS OF ONE SEARCH
  logic [3:0] codes_after [1:SEARCH_FRAMES];
  bit         window_taken;               // the rule took a window symbol in this search
  bit         window_a, window_b;

  // FAILURES
  function automatic void fail(string what);
    failures++;
    case_failures++;
    $display("  FAIL %s: %s", case_name, what);
  endfunction

  function automatic int unknown_count();
    return ((^code) === 1'bx) + (trim_done !== 1'b0 && trim_done !== 1'b1)
           + (trim_ok !== 1'b0 && trim_ok !== 1'b1);
  endfunction

  // COMPARATORS
  // A comparator decides as the model's own, against its reference plus the offset there.
  function automatic bit decide(real out, real reference, bit upper);
    return out > reference + channel.threshold_error(reference, upper);
  endfunction

  // The level at a pin of dt_trim, from the comparator wired to it.
  function automatic bit pin(bit upper_pin, real out, real reference_a, real reference_b,
                             bit crossed);
    if (upper_pin ^ crossed)
      return decide(out, reference_a, 1'b1);
    return decide(out, reference_b, 1'b0);
  endfunction

  // The references of a frame from the bench's schedule: 1 to 4 SAR, 5 window, 0 operation.
  function automatic real schedule_ref(int symbol, bit upper, bit swapped);
    if (symbol >= 1 && symbol <= 4) return 0.4;
    if (symbol == 5) return (upper ^ swapped) ? 0.5 : 0.3;
    return (upper ^ swapped) ? 0.2 : -0.2;
  endfunction

  // RULE
  // The code after a sym_end from the code under test and the pins, with trim_ok in bit 4.
  function automatic logic [4:0] rule_next(int symbol, logic [3:0] code_now, bit a, bit b);
    logic [3:0] code_next;
    bit ok;
    int bit_index;
    code_next = code_now;
    ok = 1'b1;
    if (symbol >= 1 && symbol <= 4) begin
      bit_index = 4 - symbol;
      if (a) code_next[bit_index] = 1'b0;
      if (bit_index > 0) code_next[bit_index - 1] = 1'b1;
    end else if (symbol == 5) begin
      case ({a, b})
        2'b01: ;
        2'b11: if (code_now == 4'd0) ok = 1'b0; else code_next = code_now - 4'd1;
        2'b00: if (code_now == 4'd15) ok = 1'b0; else code_next = code_now + 4'd1;
        default: ok = 1'b0;
      endcase
    end
    return {ok, code_next};
  endfunction

  // A whole clean search on positive symbols at one step, with the bench's wiring or a sound one.
  function automatic logic [6:0] rule_search(real step, bit crossed, bit swapped);
    logic [3:0] code_now;
    logic [4:0] next;
    real out;
    bit a, b;
    code_now = 4'd8;
    for (int symbol = 1; symbol <= 5; symbol++) begin
      out = channel.symbol_output(code_now, step, 1);
      a = pin(1'b1, out, schedule_ref(symbol, 1'b1, swapped), schedule_ref(symbol, 1'b0, swapped),
              crossed);
      b = pin(1'b0, out, schedule_ref(symbol, 1'b1, swapped), schedule_ref(symbol, 1'b0, swapped),
              crossed);
      next = rule_next(symbol, code_now, a, b);
      code_now = next[3:0];
    end
    return {a, b, next};
  endfunction

  function automatic void rule_start();
    rule_restarted = (rule_symbol != 0);
    rule_started = 1'b1;
    rule_pending = 1'b0;
    rule_code = 4'd8;
    rule_symbol = 1;
    rule_done = 1'b0;
    rule_ok = 1'b0;
  endfunction

  function automatic void rule_reset();
    rule_code = 4'd8;
    rule_symbol = 0;
    rule_done = 1'b0;
    rule_ok = 1'b0;
    rule_pending = 1'b0;
    rule_started = 1'b0;
    start_sampled = 1'b0;
  endfunction

  // The sym_end that just passed. The model's output and pins are checked at dt_trim's code,
  // and the rule steps on the output at its own code, so that one wrong code is one failure.
  function automatic void rule_symbol_end();
    real expected;
    bit a, b;
    logic [4:0] next;
    if (!frame_mixed && (^frame_code_trim) !== 1'bx) begin
      expected = channel.symbol_output(frame_code_trim, frame_step, frame_sign);
      if (frame_out > expected + TOLERANCE || frame_out < expected - TOLERANCE)
        fail($sformatf("end-of-symbol output %.6f V at code %0d, symbol_output gives %.6f V",
                       frame_out, frame_code_trim, expected));
    end
    a = pin(1'b1, frame_out, frame_ref_a, frame_ref_b, swap_wires);
    b = pin(1'b0, frame_out, frame_ref_a, frame_ref_b, swap_wires);
    if (!force_compare && (frame_pin_a !== a || frame_pin_b !== b))
      fail($sformatf("pins a=%b b=%b at %.6f V, expected %b %b", frame_pin_a, frame_pin_b,
                     frame_out, a, b));
    expected = frame_mixed ? frame_out : channel.symbol_output(frame_code, frame_step, frame_sign);
    a = pin(1'b1, expected, frame_ref_a, frame_ref_b, swap_wires);
    b = pin(1'b0, expected, frame_ref_a, frame_ref_b, swap_wires);
    if (expected >= CLIP_SHARE * channel.swing_high || expected <= CLIP_SHARE * channel.swing_low)
      events[CLIPPED]++;
    if (rule_symbol == 0) begin
      if (frame_sign > 0 && a && b) events[POSITIVE]++;
      if (frame_sign < 0 && !a && !b) events[NEGATIVE]++;
    end
    if (rule_pending) begin
      rule_start();
      return;
    end
    if (rule_symbol == 0) return;
    next = rule_next(rule_symbol, rule_code, a, b);
    rule_code = next[3:0];
    if (rule_symbol == 5) begin
      rule_done = 1'b1;
      rule_ok = next[4];
      rule_symbol = 0;
      window_taken = 1'b1;
      window_a = a;
      window_b = b;
    end else
      rule_symbol++;
  endfunction

  // OUTPUTS AGAINST THE RULE
  function automatic void compare_outputs(int chip);
    int unknown;
    unknown = unknown_count();
    if (unknown > 0) begin
      unknown_outputs += unknown;
      if (!frame_mismatch)
        $display("  unknown output in chip %0d: code=%b done=%b ok=%b", chip, code, trim_done,
                 trim_ok);
    end
    if (!frame_mismatch && {code, trim_done, trim_ok} !== {rule_code, rule_done, rule_ok}) begin
      frame_mismatch = 1'b1;
      fail($sformatf("chip %0d: code=%0d done=%b ok=%b, rule gives %0d %b %b", chip, code,
                     trim_done, trim_ok, rule_code, rule_done, rule_ok));
    end
  endfunction

  // FRAME
  // Chip n's signals are set DELAY after the edge that starts it. trim_start is high for chip
  // start_chip alone (none when negative). The next frame's step, sign and references are
  // applied in chip 129, as the channel bench does.
  task automatic frame(input int start_chip);
    int next_symbol;
    frame_mixed = 1'b0;
    frame_mismatch = 1'b0;
    for (int chip = 0; chip < CHIPS; chip++) begin
      @(posedge clk);
      #(DELAY);

      // The code may move only on the edge that ends chip 128, or in reset.
      if (checks_on && rst_n === 1'b1 && !reset_seen && code !== code_last && chip != CHIPS - 1)
        fail($sformatf("code moved from %0d to %0d at the start of chip %0d", code_last, code,
                       chip));
      code_last = code;
      if (rst_n === 1'b1) reset_seen = 1'b0;

      if (start_sampled) begin
        start_sampled = 1'b0;
        rule_pending = 1'b1;
      end
      if (chip == 0) begin
        frame_code = rule_code;
        frame_code_trim = code;
        frame_step = step_now;
        frame_sign = sign_now;
      end
      if (chip == CHIPS - 1) rule_symbol_end();
      if (checks_on) compare_outputs(chip);

      trim_start = (chip == start_chip);
      start_sampled = (chip == start_chip && chip != SYMBOL_END);
      if (chip == start_chip && chip == SYMBOL_END && rule_symbol != 0) events[LATE_START]++;
      rst = (chip == CHIPS - 1);
      sym_end = (chip == SYMBOL_END);
      if (chip < SYMBOL_END) begin
        pn = channel.main_code[chip];
        pnb = !channel.main_code[chip];
        drive = channel.main_code[chip] ^ (sign_now < 0);
      end else begin
        pn = 1'b0;
        pnb = 1'b0;
      end
      if (chip == SYMBOL_END) begin
        frame_out = out_v;
        frame_ref_a = ref_a;
        frame_ref_b = ref_b;
        #(20 - DELAY) clk_cmp = 1'b1;
        #(100) clk_cmp = 1'b0;
        #(PINS_VALID - 120);
        frame_pin_a = cmp_a_trim;
        frame_pin_b = cmp_b_trim;
      end
      if (chip == CHIPS - 1) begin
        next_symbol = rule_symbol;
        ref_a = schedule_ref(next_symbol, 1'b1, swap_refs);
        ref_b = schedule_ref(next_symbol, 1'b0, swap_refs);
        step_v = step_next;
        step_now = step_next;
        sign_now = sign_next;
        drive = (sign_next < 0);
      end
    end
  endtask

  // POWER-UP
  // Reset for three chips with the integrator in reset; the last chip acts as chip 129 and
  // starts the first search when start is set.
  task automatic power_up(input real step, input bit start);
    checks_on = 1'b0;
    @(posedge clk);
    #(DELAY) rst_n = 1'b0;
    rst = 1'b1;
    pn = 1'b0;
    pnb = 1'b0;
    sym_end = 1'b0;
    trim_start = 1'b0;
    drive = 1'b0;
    rule_reset();
    repeat (2) @(posedge clk);
    #(DELAY) rst_n = 1'b1;
    checks_on = 1'b1;
    step_v = step;
    step_now = step;
    sign_now = 1;
    ref_a = schedule_ref(start ? 1 : 0, 1'b1, swap_refs);
    ref_b = schedule_ref(start ? 1 : 0, 1'b0, swap_refs);
    trim_start = start;
    start_sampled = start;
  endtask

  // ONE STEP
  // The search that a start in the previous frame asked for, which begins on the edge that ends
  // chip 128 of that frame or, for a start in chip 129, of the next one. Then one positive and one
  // negative symbol at the result, and the start of the next search in chip following_chip of the
  // last frame when there is one. A restart comes in chip restart_chip of the frame of SAR or
  // window symbol restart_frame. The settled code, trim_ok and output at that code are returned.
  task automatic trim_step(input real step, input real step_following, input bit start_following,
                           input int restart_frame, input int restart_chip,
                           input int following_chip, output logic [3:0] settled_code,
                           output logic settled_ok, output real settled_out);
    int symbols;
    int frames;
    int start_chip;
    bit restarted;
    bit monotonic;
    int sar_result;
    real out_table [16];
    real upper, lower, final_out, ratio, limit;
    logic [3:0] window_code;
    logic [6:0] sound;
    string trace;

    for (int c = 0; c < 16; c++) out_table[c] = channel.symbol_output(c, step, 1);
    symbols = 0;
    frames = 0;
    restarted = 1'b0;
    rule_started = 1'b0;                  // a start that the last frame took began this search
    window_taken = 1'b0;
    trace = "8";
    step_next = step;
    sign_next = 1;
    while (symbols < SEARCH_FRAMES && frames < 3 * SEARCH_FRAMES) begin
      frames++;
      start_chip = -1;
      if (!restarted && !rule_pending && restart_frame >= 1 && rule_symbol == restart_frame) begin
        start_chip = restart_chip;
        restarted = 1'b1;
      end
      frame(start_chip);
      if (rule_started) begin
        rule_started = 1'b0;
        symbols = 0;
        window_taken = 1'b0;
        if (rule_restarted) begin
          rule_restarted = 1'b0;
          events[RESTART]++;
          trace = {trace, " restart, 8"};
        end
        continue;
      end
      symbols++;
      codes_after[symbols] = code;
      trace = {trace, $sformatf(" %0d", code)};
      if (trim_done === 1'b1) break;
    end
    window_code = codes_after[4];

    // symbols, SAR result and window
    if (symbols != 5)
      fail($sformatf("%0d symbols at %.1f mV, the rule takes 5", symbols, step * 1e3));
    monotonic = 1'b1;
    for (int c = 1; c < 16; c++)
      if (out_table[c] < out_table[c - 1]) monotonic = 1'b0;
    if (monotonic && symbols == 5) begin
      sar_result = 0;
      for (int c = 0; c < 16; c++)
        if (!pin(1'b1, out_table[c], 0.4, 0.4, swap_wires)) sar_result = c;
      if (window_code !== sar_result[3:0])
        fail($sformatf("SAR ended on code %0d at %.1f mV, the last code at or below 0.4 V is %0d",
                       window_code, step * 1e3, sar_result));
    end
    final_out = ((^code) === 1'bx) ? 0.0 : out_table[code];
    upper = 0.5 + channel.threshold_error(0.5, 1'b1);
    lower = 0.3 + channel.threshold_error(0.3, 1'b0);
    limit = upper / lower;
    if (symbols == 5 && window_taken) begin
      case ({window_a, window_b})
        2'b01: events[KEEP]++;
        2'b11: events[window_code == 0 ? CODE0 : DOWN]++;
        2'b00: events[window_code == 15 ? CODE15 : UP]++;
        default: events[CROSSED]++;
      endcase
      if (trim_ok === 1'b1 && (final_out > upper || final_out < lower)) begin
        events[OUTSIDE]++;
        ratio = (code > window_code) ? out_table[code] / out_table[window_code]
              : (code < window_code) ? out_table[window_code] / out_table[code] : 1.0;
        if (ratio < limit)
          fail($sformatf("trim_ok high at %.4f V outside the window at %.1f mV, ratio %.3f < %.3f",
                         final_out, step * 1e3, ratio, limit));
      end
    end

    // A swapped bench never passes with another code than a sound one, and is seen whenever
    // the sound window would keep its code (SR1).
    if (swap_refs || swap_wires) begin
      sound = rule_search(step, 1'b0, 1'b0);
      if (trim_ok === 1'b1 && code !== sound[3:0])
        fail($sformatf("swapped bench passed with code %0d at %.1f mV, a sound one ends on %0d",
                       code, step * 1e3, sound[3:0]));
      if (sound[6:5] == 2'b01 && sound[4] && trim_ok === 1'b0)
        events[SEEN]++;
      else if (sound[6:5] == 2'b01 && sound[4])
        fail($sformatf("swapped bench not seen at %.1f mV", step * 1e3));
    end

    $display("  %4.1f mV codes %s ok=%b out=%.4f V", step * 1e3, trace, trim_ok, final_out);
    settled_code = code;
    settled_ok = trim_ok;
    settled_out = final_out;

    // operation: a positive and a negative symbol at the trimmed code
    sign_next = -1;
    frame(-1);
    sign_next = 1;
    step_next = step_following;
    frame(start_following ? following_chip : -1);
  endtask

  // RESET TEST
  // Outputs must be known and at their reset values while reset is low with dt_trim's clock
  // and inputs unknown or idle, and after it with the comparators unknown.
  function automatic void check_reset(string what);
    int unknown;
    unknown = unknown_count();
    unknown_outputs += unknown;
    if (unknown > 0)
      $display("  %s: %0d unknown outputs, code=%b done=%b ok=%b", what, unknown, code, trim_done,
               trim_ok);
    else if ({code, trim_done, trim_ok} !== {4'd8, 1'b0, 1'b0})
      fail($sformatf("%s: code=%0d done=%b ok=%b, reset gives 8 0 0", what, code, trim_done,
                     trim_ok));
  endfunction

  function automatic logic level(int index);
    case (index % 3)
      0: return 1'b0;
      1: return 1'bx;
      default: return 1'b1;
    endcase
  endfunction

  task automatic reset_test(input real step);
    logic [3:0] settled_code;
    logic settled_ok;
    real settled_out;
    // power-up: dt_trim unknown, its clock idle low and its inputs unknown, then reset
    checks_on = 1'b0;
    clk_forced = 1'b0;
    {start_forced, sym_end_forced, cmp_a_forced, cmp_b_forced} = 'x;
    {force_clock, force_control, force_compare} = 3'b111;
    #(CHIP / 4);
    if (unknown_count() == 0)
      $display("  note: dt_trim's outputs were known before its first reset");
    rst_n = 1'b0;
    #1 check_reset("power-up reset, clock idle low, inputs unknown");
    #(2 * CHIP) check_reset("reset, clock idle low");

    // the clock through unknown, inputs at 0, 1 and unknown
    for (int i = 0; i < 12; i++) begin
      #(CHIP / 4);
      clk_forced = level(i);
      start_forced = level(i + 1);
      sym_end_forced = level(i / 2);
      cmp_a_forced = level(i / 3);
      cmp_b_forced = level(i + 2);
      #1 check_reset($sformatf("reset, clock %b", clk_forced));
    end

    // the clock idle high, inputs unknown
    {start_forced, sym_end_forced, cmp_a_forced, cmp_b_forced} = 'x;
    clk_forced = 1'b1;
    #(2 * CHIP) check_reset("reset, clock idle high");

    // release with the clock idle, then the clock back with the comparators still unknown
    start_forced = 1'b0;
    sym_end_forced = 1'b0;
    #(CHIP / 2) rst_n = 1'b1;
    #1 check_reset("released, clock idle");
    @(posedge clk);
    force_clock = 1'b0;
    force_control = 1'b0;
    rule_reset();
    checks_on = 1'b1;
    rst = 1'b1;
    trim_start = 1'b0;
    sym_end = 1'b0;
    drive = 1'b0;
    ref_a = schedule_ref(0, 1'b1, 1'b0);
    ref_b = schedule_ref(0, 1'b0, 1'b0);
    step_v = step;
    step_now = step;
    step_next = step;
    sign_now = 1;
    sign_next = 1;
    repeat (2) begin
      frame(-1);
      check_reset("idle frame, comparators unknown");
    end
    force_compare = 1'b0;

    // a clean search, then an asynchronous reset in the third symbol of the next one, with
    // dt_trim's clock stopped high, then unknown, then stopped low; the next search begins at
    // the end of the first frame after its start in chip 129
    frame(CHIPS - 1);
    trim_step(step, step, 1'b1, 0, 0, CHIPS - 1, settled_code, settled_ok, settled_out);
    repeat (3) frame(-1);
    fork
      frame(CHIPS - 1);
      begin
        repeat (60) @(posedge clk);
        #(CHIP / 4);
        clk_forced = 1'b1;
        force_clock = 1'b1;
        #37 rst_n = 1'b0;
        rule_reset();
        frame_mixed = 1'b1;
        #1 check_reset("reset during a search, clock idle high");
        clk_forced = 1'bx;
        #(3 * CHIP) check_reset("reset during a search, clock unknown");
        clk_forced = 1'b0;
        #(CHIP) check_reset("reset during a search, clock idle low");
        @(negedge clk);
        force_clock = 1'b0;
        #(CHIP + 13) rst_n = 1'b1;
        #1 check_reset("released during a frame");
      end
    join

    // the search that follows
    trim_step(step, step, 1'b0, 0, 0, CHIPS - 1, settled_code, settled_ok, settled_out);
  endtask

  // CASE LIST
  function automatic string text(input reg [8*64-1:0] word);
    return $sformatf("%0s", word);
  endfunction

  function automatic string event_name(int index);
    case (index)
      KEEP: return "keep";
      UP: return "up";
      DOWN: return "down";
      CODE0: return "code0";
      CODE15: return "code15";
      CROSSED: return "crossed";
      OUTSIDE: return "outside";
      CLIPPED: return "clip";
      SEEN: return "seen";
      RESTART: return "restart";
      LATE_START: return "late_start";
      REPEAT: return "repeat";
      POSITIVE: return "positive";
      default: return "negative";
    endcase
  endfunction

  function automatic void want_events(string list);
    string name;
    int found;
    foreach (wanted[i]) wanted[i] = 1'b0;
    name = "";
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list[i] == ",") begin
        found = -1;
        for (int e = 0; e < EVENTS; e++) if (event_name(e) == name) found = e;
        if (found < 0) $fatal(1, "dt_logic_tb: case %s: unknown event '%s'", case_name, name);
        wanted[found] = 1'b1;
        name = "";
      end else
        name = {name, $sformatf("%c", list[i])};
    end
  endfunction

  function automatic void report_case(string mode, int steps);
    string shown;
    shown = "";
    foreach (events[e]) begin
      if (events[e] > 0) shown = {shown, $sformatf(" %s %0d", event_name(e), events[e])};
      if (wanted[e] && events[e] == 0) fail($sformatf("the case shows no %s", event_name(e)));
    end
    $display("case %s (%s): %0d steps, %0d failures;%s", case_name, mode, steps, case_failures,
             shown);
  endfunction

  // RUNS
  initial begin
    string cases_path, folder, params;
    string mode;
    integer handle, status;
    reg [8*64-1:0] word, set_word, mode_word, event_word;
    reg [8*1024-1:0] line;
    int from_uv, to_uv, by_uv, restart_frame, restart_chip;
    int cases, steps;
    logic [3:0] first_code, second_code;
    logic first_ok, second_ok;
    real first_out, second_out;

    if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "dt_logic_tb: no +cases=FILE");
    folder = ".";
    for (int i = cases_path.len() - 1; i >= 0; i--)
      if (cases_path[i] == "/") begin
        folder = cases_path.substr(0, i - 1);
        break;
      end
    handle = $fopen(cases_path, "r");
    if (handle == 0) $fatal(1, "dt_logic_tb: cannot open case list '%s'", cases_path);

    cases = 0;
    while (!$feof(handle)) begin
      status = $fscanf(handle, " %s", word);
      if (status != 1) break;
      case_name = text(word);
      if (case_name[0] == "#") begin
        status = $fgets(line, handle);
        continue;
      end
      status = $fscanf(handle, " %s %s %d %d %d %d %d %s", set_word, mode_word, from_uv, to_uv,
                       by_uv, restart_frame, restart_chip, event_word);
      if (status != 8)
        $fatal(1, "dt_logic_tb: case %s: garbled line in '%s'", case_name, cases_path);
      if (from_uv < 10000 || to_uv > 40000 || to_uv < from_uv || by_uv < 1)
        $fatal(1, "dt_logic_tb: case %s: steps %0d to %0d uV by %0d", case_name, from_uv, to_uv,
               by_uv);
      mode = text(mode_word);
      params = {folder, "/", text(set_word)};
      want_events(text(event_word));
      foreach (events[e]) events[e] = 0;
      case_failures = 0;
      swap_refs = (mode == "swap_refs");
      swap_wires = (mode == "swap_wires");
      if (mode == "restart_done") begin
        if (restart_frame != 0 || restart_chip < 0 || restart_chip > 129)
          $fatal(1, "dt_logic_tb: case %s: restart after a search in chip %0d of frame %0d",
                 case_name, restart_chip, restart_frame);
      end else if (mode != "restart") begin
        restart_frame = 0;
        restart_chip = -1;
      end else if (restart_frame < 1 || restart_frame > 5 || restart_chip < 0 || restart_chip > 129)
        $fatal(1, "dt_logic_tb: case %s: restart in chip %0d of frame %0d", case_name,
               restart_chip, restart_frame);
      $display("case %s: %s, %s, %0d to %0d uV by %0d", case_name, text(set_word), mode, from_uv,
               to_uv, by_uv);
      channel.load(params);
      cases++;
      steps = 0;

      if (mode == "reset") begin
        if (cases > 1)
          $fatal(1, "dt_logic_tb: case %s must come first, while dt_trim is unknown from power-up",
                 case_name);
        reset_test(from_uv * 1e-6);
        steps = 1;
      end else if (mode == "search" || mode == "swap_refs" || mode == "swap_wires"
                   || mode == "restart") begin
        power_up(from_uv * 1e-6, 1'b1);
        for (int uv = from_uv; uv <= to_uv; uv += by_uv) begin
          trim_step(uv * 1e-6, (uv + by_uv) * 1e-6, uv + by_uv <= to_uv, restart_frame,
                    restart_chip, CHIPS - 1, first_code, first_ok, first_out);
          steps++;
        end
      end else if (mode == "restart_done") begin
        // At each step a search, then a second one at the same step started in chip
        // restart_chip of the last frame after the first has ended. It must end as the first.
        power_up(from_uv * 1e-6, 1'b1);
        for (int uv = from_uv; uv <= to_uv; uv += by_uv) begin
          trim_step(uv * 1e-6, uv * 1e-6, 1'b1, 0, -1, restart_chip, first_code, first_ok,
                    first_out);
          trim_step(uv * 1e-6, (uv + by_uv) * 1e-6, uv + by_uv <= to_uv, 0, -1, CHIPS - 1,
                    second_code, second_ok, second_out);
          if (second_ok === 1'b1 && first_out >= 0.3 && first_out <= 0.5
              && (second_out < 0.3 || second_out > 0.5))
            fail($sformatf("search started in chip %0d settled at %.4f V with trim_ok high, outside 0.3 to 0.5 V",
                           restart_chip, second_out));
          if ({second_code, second_ok} !== {first_code, first_ok})
            fail($sformatf("search started in chip %0d after a finished one ended on code %0d ok=%b at %.4f V, the first on %0d ok=%b at %.4f V",
                           restart_chip, second_code, second_ok, second_out, first_code,
                           first_ok, first_out));
          else
            events[REPEAT]++;
          steps++;
        end
      end else
        $fatal(1, "dt_logic_tb: case %s: unknown mode '%s'", case_name, mode);
      report_case(mode, steps);
      swap_refs = 1'b0;
      swap_wires = 1'b0;
    end
    $fclose(handle);
    if (cases == 0) $fatal(1, "dt_logic_tb: no case in '%s'", cases_path);

    $display("%0d cases run from %s", cases, cases_path);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
