// Frame bench of the channel model with dt_trim, over a range of sensor steps.
`timescale 1ns/1ps

module dt_model_tb;

  `include "dt_channel_bench.svh"

  logic [3:0] code_trim;
  logic [3:0] code_fixed = 4'd0;
  logic       use_fixed = 1'b0;

  assign code = use_fixed ? code_fixed : code_trim;

  // Lane outputs and decisions of the last frame, on a line of several sensors
  localparam int LANES_MAX = 32;      // as the model's
  real lane_symbol [LANES_MAX];
  bit  lane_a [LANES_MAX];
  bit  lane_b [LANES_MAX];

  dt_trim trim (
    .clk(clk), .rst_n(rst_n), .trim_start(trim_start), .sym_end(sym_end), .cmp_a(cmp_a),
    .cmp_b(cmp_b), .code(code_trim), .trim_done(trim_done), .trim_ok(trim_ok)
  );

  // FRAME
  // sign is +1 or -1 for the sensor on the main code, 0 for no signal. The references of the
  // next frame are set in chip 129, as the channel bench does.
  task automatic frame(input int sign, input real next_ref_a, input real next_ref_b,
                       output real symbol_out);
    for (int chip = 0; chip < CHIPS; chip++) begin
      @(posedge clk);
      #(DELAY);
      if (chip == SYMBOL_END) begin
        symbol_out = out_v;
        for (int i = 0; i < channel.lanes; i++) lane_symbol[i] = channel.lane_out[i];
      end
      rst = (chip == CHIPS - 1);
      sym_end = (chip == SYMBOL_END);
      if (chip < SYMBOL_END) begin
        pn = channel.main_code[chip];
        pnb = !channel.main_code[chip];
        if (sign != 0) drive = channel.main_code[chip] ^ (sign < 0);
      end else begin
        pn = 1'b0;
        pnb = 1'b0;
      end
      if (chip == SYMBOL_END) begin
        #(20 - DELAY) clk_cmp = 1'b1;
        #(100) clk_cmp = 1'b0;
        for (int i = 0; i < channel.lanes; i++) begin
          lane_a[i] = channel.lane_cmp_a[i];
          lane_b[i] = channel.lane_cmp_b[i];
        end
      end
      if (chip == CHIPS - 1) begin
        ref_a = next_ref_a;
        ref_b = next_ref_b;
      end
    end
  endtask

  // POWER-UP
  // Reset for four chips; the reset chip that ends it starts the first frame as chip 129 would.
  task automatic power_up(input real first_ref_a, input real first_ref_b);
    @(posedge clk);
    #(DELAY) rst_n = 1'b0;
    rst = 1'b1;
    pn = 1'b0;
    pnb = 1'b0;
    drive = 1'b0;
    ref_a = first_ref_a;
    ref_b = first_ref_b;
    repeat (2) @(posedge clk);
    #(DELAY) rst_n = 1'b1;
    @(posedge clk);
    #(DELAY) trim_start = 1'b1;
    @(posedge clk);
    #(DELAY) trim_start = 1'b0;
  endtask

  // ONE TRIM
  // Five symbols of the search, then one positive symbol at the settled code.
  task automatic trim_at(input real step, output int symbols, output real final_out);
    real ignored;
    step_v = step;
    use_fixed = 1'b0;
    power_up(0.4, 0.4);
    symbols = 0;
    while (!trim_done && symbols < SEARCH_FRAMES) begin
      symbols++;
      if (symbols < 4) frame(1, 0.4, 0.4, ignored);
      else if (symbols == 4) frame(1, 0.5, 0.3, ignored);
      else frame(1, 0.2, -0.2, ignored);
    end
    frame(1, 0.2, -0.2, final_out);
  endtask

  // LINE OF SEVERAL SENSORS
  // Commands, one a line: "lanes COUNT SOURCE_OHMS", "sensor INDEX SHIFT STEP_UV", "trim LABEL" (the
  // search on lane 0 with every sensor sending +), "fixed CODE" (power-up at a fixed code) and
  // "frame LABEL SIGN ..." (one frame at the code in use against +-0.2 V).
  task automatic lane_row(input integer out, input string kind, input string label, input string extra);
    string row;
    row = $sformatf("%s %s code %0d%s out", kind, label, code, extra);
    for (int i = 0; i < channel.lanes; i++) row = {row, $sformatf(" %.6f", lane_symbol[i])};
    row = {row, " cmp_a"};
    for (int i = 0; i < channel.lanes; i++) row = {row, $sformatf(" %0d", lane_a[i])};
    row = {row, " cmp_b"};
    for (int i = 0; i < channel.lanes; i++) row = {row, $sformatf(" %0d", lane_b[i])};
    $fdisplay(out, "%s", row);
  endtask

  task automatic run_line(input string path, input integer out);
    integer handle;
    reg [8*64-1:0]   word;           // Icarus reads %s into a vector, not a string
    reg [8*1024-1:0] rest;
    int count, index, shift, microvolts, value, symbols;
    real source, final_out, ignored;
    string label, signs;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "dt_model_tb: cannot open line file '%s'", path);
    $fdisplay(out, "# rows of tb/dt_model_tb.sv from %s", path);
    while ($fscanf(handle, " %s", word) == 1) begin
      case (word)
        "lanes": begin
          if ($fscanf(handle, " %d %f", count, source) != 2)
            $fatal(1, "dt_model_tb: %s: 'lanes' takes a count and a source resistance", path);
          channel.set_line(count, source);
        end
        "sensor": begin
          if ($fscanf(handle, " %d %d %d", index, shift, microvolts) != 3)
            $fatal(1, "dt_model_tb: %s: 'sensor' takes an index, a shift and a step in uV", path);
          channel.set_sensor(index, shift, microvolts * 1e-6);
        end
        "trim": begin
          if ($fscanf(handle, " %s", word) != 1) $fatal(1, "dt_model_tb: %s: 'trim' without a label", path);
          label = $sformatf("%0s", word);
          for (int i = 0; i < channel.lanes; i++) channel.set_sign(i, 1);
          trim_at(0.0, symbols, final_out);
          if ((^{code_trim, trim_done, trim_ok}) === 1'bx)
            $fatal(1, "dt_model_tb: unknown trim output in '%s'", label);
          lane_row(out, "trim", label, $sformatf(" symbols %0d ok %0d", symbols, trim_ok));
        end
        "fixed": begin
          if ($fscanf(handle, " %d", value) != 1 || value < 0 || value > 15)
            $fatal(1, "dt_model_tb: %s: 'fixed' takes a code from 0 to 15", path);
          use_fixed = 1'b1;
          code_fixed = value[3:0];
          power_up(0.2, -0.2);
        end
        "frame": begin
          if ($fscanf(handle, " %s", word) != 1) $fatal(1, "dt_model_tb: %s: 'frame' without a label", path);
          label = $sformatf("%0s", word);
          signs = " signs";
          for (int i = 0; i < channel.lanes; i++) begin
            if ($fscanf(handle, " %d", value) != 1)
              $fatal(1, "dt_model_tb: %s: frame '%s' lacks the sign of sensor %0d", path, label, i);
            channel.set_sign(i, value);
            signs = {signs, $sformatf(" %0d", value)};
          end
          frame(1, 0.2, -0.2, ignored);
          lane_row(out, "frame", label, signs);
        end
        default: begin
          if (first_character(word) != "#")
            $fatal(1, "dt_model_tb: %s: unknown command '%0s'", path, word);
          value = $fgets(rest, handle);
        end
      endcase
    end
    $fclose(handle);
  endtask

  function automatic logic [7:0] first_character(input reg [8*64-1:0] text);
    for (int i = 63; i >= 0; i--)
      if (text[8 * i +: 8] != 8'd0) return text[8 * i +: 8];
    return 8'd0;
  endfunction

  // RUNS
  initial begin
    string params;
    string out_path;
    string line_path;
    integer out;
    int from_uv, to_uv, by_uv, fixed, sign;
    int symbols;
    real final_out;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "dt_model_tb: no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "dt_model_tb: no +out=FILE");

    // Several sensors on one line, from a file of commands
    if ($value$plusargs("line=%s", line_path)) begin
      channel.load(params);
      out = $fopen(out_path, "w");
      if (out == 0) $fatal(1, "dt_model_tb: cannot write '%s'", out_path);
      run_line(line_path, out);
      $fclose(out);
      $finish;
    end

    if (!$value$plusargs("from_uv=%d", from_uv)) $fatal(1, "dt_model_tb: no +from_uv");
    if (!$value$plusargs("to_uv=%d", to_uv)) to_uv = from_uv;
    if (!$value$plusargs("by_uv=%d", by_uv)) by_uv = 1000;
    if (from_uv < 1000 || to_uv > 100000 || to_uv < from_uv || by_uv < 1)
      $fatal(1, "dt_model_tb: steps %0d to %0d uV by %0d are out of range", from_uv, to_uv, by_uv);
    channel.load(params);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "dt_model_tb: cannot write '%s'", out_path);

    // A fixed code runs one symbol of the given sign without the search.
    if ($value$plusargs("fixed_code=%d", fixed)) begin
      if (fixed < 0 || fixed > 15) $fatal(1, "dt_model_tb: fixed code %0d", fixed);
      if (!$value$plusargs("sign=%d", sign) || sign < -1 || sign > 1)
        $fatal(1, "dt_model_tb: +sign must be 1, -1 or 0");
      $fdisplay(out, "# step_mv code out_v sign");
      for (int uv = from_uv; uv <= to_uv; uv += by_uv) begin
        step_v = uv * 1e-6;
        use_fixed = 1'b1;
        code_fixed = fixed[3:0];
        power_up(0.2, -0.2);
        frame(sign, 0.2, -0.2, final_out);
        $fdisplay(out, "%.4f %0d %.6f %0d", uv * 1e-3, code, final_out, sign);
      end
    end else begin
      $fdisplay(out, "# step_mv code out_v symbols trim_ok");
      for (int uv = from_uv; uv <= to_uv; uv += by_uv) begin
        trim_at(uv * 1e-6, symbols, final_out);
        if ((^{code_trim, trim_done, trim_ok}) === 1'bx)  // Icarus: $isunknown of a concatenation is 1
          $fatal(1, "dt_model_tb: unknown trim output at step %0d uV", uv);
        $fdisplay(out, "%.4f %0d %.6f %0d %0d", uv * 1e-3, code, final_out, symbols, trim_ok);
      end
    end
    $fclose(out);
    $finish;
  end

endmodule
