// Frame bench of the channel model with dt_trim, over a range of sensor steps.
`timescale 1ns/1ps

module dt_model_tb;

  `include "dt_channel_bench.svh"

  logic [3:0] code_trim;
  logic [3:0] code_fixed = 4'd0;
  logic       use_fixed = 1'b0;

  assign code = use_fixed ? code_fixed : code_trim;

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
      if (chip == SYMBOL_END) symbol_out = out_v;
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
      end
      if (chip == CHIPS - 1) begin
        ref_a = next_ref_a;
        ref_b = next_ref_b;
      end
    end
  endtask

  // POWER-UP
  // Six chips with the channel in reset: rst_n low in the first two, trim_start high in the
  // fourth, sym_end in the fifth, which stands in for chip 128 so that the search begins on its
  // end, and the sixth acts as chip 129.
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
    sym_end = 1'b1;
    @(posedge clk);
    #(DELAY) sym_end = 1'b0;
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

  // RUNS
  initial begin
    string params;
    string out_path;
    integer out;
    int from_uv, to_uv, by_uv, fixed, sign;
    int symbols;
    real final_out;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "dt_model_tb: no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "dt_model_tb: no +out=FILE");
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
