// Frame timing, channel signals and the channel model, shared by the model's benches.

  localparam int CHIP = 200;            // ns
  localparam int CHIPS = 130;
  localparam int SYMBOL_END = 128;
  localparam int DELAY = 10;            // ns, bench signals lag the clock edge
  localparam int SEARCH_FRAMES = 8;     // a search that has not ended by then is a failure

  // CHANNEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim_start = 1'b0;
  logic       sym_end = 1'b0;
  logic       pn = 1'b0;
  logic       pnb = 1'b0;
  logic       rst = 1'b1;
  logic       clk_cmp = 1'b0;
  logic       drive = 1'b0;
  real        step_v = 0.0;
  real        ref_a = 0.4;
  real        ref_b = 0.4;
  logic [3:0] code;
  logic       cmp_a;
  logic       cmp_b;
  logic       trim_done;
  logic       trim_ok;
  real        out_v;

  dt_ana_model channel (
    .clk(clk), .pn(pn), .pnb(pnb), .rst(rst), .clk_cmp(clk_cmp), .drive(drive), .step_v(step_v),
    .code(code), .ref_a(ref_a), .ref_b(ref_b), .cmp_a(cmp_a), .cmp_b(cmp_b), .out_v(out_v)
  );

  always #(CHIP / 2) clk = ~clk;
