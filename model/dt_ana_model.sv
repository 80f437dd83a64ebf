// Real-number model of the dawn-trim read channel, advanced one chip per clock edge.
`timescale 1ns/1ps

module dt_ana_model (
  input  logic       clk,       // each rising edge ends a chip
  input  logic       pn,
  input  logic       pnb,
  input  logic       rst,       // integrator and VGA input reset
  input  logic       clk_cmp,
  input  logic       drive,     // sensor drive level
  input  real        step_v,    // differential VGA input step of one drive change
  input  logic [3:0] code,
  input  real        ref_a,
  input  real        ref_b,
  output logic       cmp_a,
  output logic       cmp_b,
  output real        out_v
);

  localparam int POINTS_MAX = 128;
  localparam int REFS = 5;
  localparam int CHIPS = 128;

  // PARAMETERS
  // Each comes from a block run at one corner and seed, through load().
  real gain_per_chip;                 // T_chip / (R_int C_int)
  real leak_per_chip;                 // share of the output lost per chip, negative where the ramp steepens
  real start_chips;                   // integration lost after reset, in chips of input
  real swing_high;                    // differential output limits of dt_integ
  real swing_low;
  real vos;                           // OTA offset, referred to the integrator input
  real residue;                       // no-signal output that vos does not explain, per symbol
  real eta_value [16];                // mixer R_on and VGA settling, per code
  int  points;
  real grid [POINTS_MAX];             // VGA input, V
  real table_out [16][POINTS_MAX];    // VGA differential output at each grid input
  bit  table_loaded [16];
  real thresholds [REFS];
  real offset_a [REFS];               // comparator threshold less its reference, at each reference
  real offset_b [REFS];
  bit  loaded = 1'b0;

  // STATE
  real drive_reset = 0.0;             // drive level at the last reset
  bit  first_chip = 1'b1;             // the next integrated chip is the first after reset
  bit  main_code [CHIPS];

  // MAIN CODE
  // x^7 + x^3 + 1, Fibonacci form, seeded with ones, output from stage 7, chip 127 low.
  initial begin
    logic [6:0] stages;
    logic       feedback;
    stages = 7'h7f;
    for (int chip = 0; chip < CHIPS - 1; chip++) begin
      main_code[chip] = stages[6];
      feedback = stages[6] ^ stages[2];
      stages = {stages[5:0], feedback};
    end
    main_code[CHIPS - 1] = 1'b0;
  end

  // VGA
  function automatic real vga(input int code_value, input real v_in);
    int index;
    real fraction;
    if (!table_loaded[code_value])
      $fatal(1, "dt_ana_model: no VGA table for code %0d", code_value);
    if (v_in < grid[0] || v_in > grid[points - 1])
      $fatal(1, "dt_ana_model: VGA input %g V outside the table", v_in);
    index = 0;
    while (index < points - 2 && v_in > grid[index + 1])
      index++;
    fraction = (v_in - grid[index]) / (grid[index + 1] - grid[index]);
    return eta_value[code_value]
           * (table_out[code_value][index]
              + fraction * (table_out[code_value][index + 1] - table_out[code_value][index]));
  endfunction

  // INTEGRATOR
  // The first chip after reset loses start_chips of its input while the OTA leaves reset.
  function automatic real integrate(input real v_out, input real v_mix, input bit first);
    real next;
    real share;
    share = first ? 1.0 - start_chips : 1.0;
    next = v_out * (1.0 - leak_per_chip) + share * gain_per_chip * (v_mix + vos) + residue / CHIPS;
    if (next > swing_high) next = swing_high;
    if (next < swing_low) next = swing_low;
    return next;
  endfunction

  // COMPARATORS
  function automatic real threshold_error(input real reference, input bit upper);
    int index;
    real fraction;
    real below;
    real above;
    if (reference < thresholds[0] || reference > thresholds[REFS - 1])
      $fatal(1, "dt_ana_model: reference %g V outside the comparator table", reference);
    index = 0;
    while (index < REFS - 2 && reference > thresholds[index + 1])
      index++;
    fraction = (reference - thresholds[index]) / (thresholds[index + 1] - thresholds[index]);
    below = upper ? offset_a[index] : offset_b[index];
    above = upper ? offset_a[index + 1] : offset_b[index + 1];
    return below + fraction * (above - below);
  endfunction

  // ONE SYMBOL
  // The end-of-symbol output from reset, by the same equations as the clocked path.
  // sign is +1 or -1 for the sensor driven by the main code, 0 for no signal.
  function automatic real symbol_output(input int code_value, input real step, input int sign);
    real v_out;
    real v_in;
    real level;
    real level_reset;
    v_out = 0.0;
    level_reset = (sign < 0) ? 1.0 : 0.0;
    for (int chip = 0; chip < CHIPS; chip++) begin
      if (sign == 0)
        level = level_reset;
      else
        level = (main_code[chip] ^ (sign < 0)) ? 1.0 : 0.0;
      v_in = step * (level - level_reset);
      v_out = integrate(v_out, main_code[chip] ? vga(code_value, v_in) : -vga(code_value, v_in),
                        chip == 0);
    end
    return v_out;
  endfunction

  // CLOCKED PATH
  always @(posedge clk) begin
    if (!loaded)
      $fatal(1, "dt_ana_model: clocked before load()");
    if (rst) begin
      out_v = 0.0;
      drive_reset = drive ? 1.0 : 0.0;
      first_chip = 1'b1;
    end else if (pn !== pnb) begin
      real v_vga;
      v_vga = vga(code, step_v * ((drive ? 1.0 : 0.0) - drive_reset));
      out_v = integrate(out_v, pn ? v_vga : -v_vga, first_chip);
      first_chip = 1'b0;
    end
  end

  always @(posedge clk_cmp) begin
    cmp_a = out_v > ref_a + threshold_error(ref_a, 1'b1);
    cmp_b = out_v > ref_b + threshold_error(ref_b, 1'b0);
  end

  initial begin
    out_v = 0.0;
    cmp_a = 1'b0;
    cmp_b = 1'b0;
  end

  // PARAMETER FILE
  // Lines of a key and its values; '#' starts a comment line. A missing or unknown key is fatal.
  task automatic load(input string path);
    integer handle;
    integer status;
    reg [8*256-1:0]  key;            // Icarus reads %s into a vector, not a string
    reg [8*1024-1:0] line;
    int     count;
    int     code_value;
    real    value;                   // Icarus fails on an array element as a task's output
    bit     seen_gain, seen_leak, seen_start, seen_high, seen_low, seen_vos, seen_residue;
    bit     seen_eta, seen_grid, seen_refs, seen_a, seen_b;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "dt_ana_model: cannot open parameter file '%s'", path);
    foreach (table_loaded[i]) table_loaded[i] = 1'b0;
    {seen_gain, seen_leak, seen_start, seen_high, seen_low, seen_vos, seen_residue} = '0;
    {seen_eta, seen_grid, seen_refs, seen_a, seen_b} = '0;
    while (!$feof(handle)) begin
      status = $fscanf(handle, " %s", key);
      if (status != 1) break;
      if (first_character(key) == "#") begin
        status = $fgets(line, handle);
        continue;
      end
      case (key)
        "gain_per_chip": begin read_real(handle, key, gain_per_chip); seen_gain = 1; end
        "leak_per_chip": begin read_real(handle, key, leak_per_chip); seen_leak = 1; end
        "start_chips":   begin read_real(handle, key, start_chips); seen_start = 1; end
        "swing_high":    begin read_real(handle, key, swing_high); seen_high = 1; end
        "swing_low":     begin read_real(handle, key, swing_low); seen_low = 1; end
        "vos":           begin read_real(handle, key, vos); seen_vos = 1; end
        "residue":       begin read_real(handle, key, residue); seen_residue = 1; end
        "eta": begin
          for (int c = 0; c < 16; c++) begin
            read_real(handle, key, value);
            eta_value[c] = value;
          end
          seen_eta = 1;
        end
        "grid": begin
          read_count(handle, key, count);
          if (count < 2 || count > POINTS_MAX)
            $fatal(1, "dt_ana_model: %s: grid of %0d points", path, count);
          points = count;
          for (int i = 0; i < points; i++) begin
            read_real(handle, key, value);
            grid[i] = value;
            if (i > 0 && grid[i] <= grid[i - 1])
              $fatal(1, "dt_ana_model: %s: grid does not rise at point %0d", path, i);
          end
          seen_grid = 1;
        end
        "table": begin
          if (!seen_grid)
            $fatal(1, "dt_ana_model: %s: a table before the grid", path);
          read_count(handle, key, code_value);
          if (code_value < 0 || code_value > 15)
            $fatal(1, "dt_ana_model: %s: table of code %0d", path, code_value);
          for (int i = 0; i < points; i++) begin
            read_real(handle, key, value);
            table_out[code_value][i] = value;
          end
          table_loaded[code_value] = 1'b1;
        end
        "thresholds": begin
          for (int i = 0; i < REFS; i++) begin
            read_real(handle, key, value);
            thresholds[i] = value;
            if (i > 0 && thresholds[i] <= thresholds[i - 1])
              $fatal(1, "dt_ana_model: %s: thresholds do not rise at %0d", path, i);
          end
          seen_refs = 1;
        end
        "offset_a": begin
          for (int i = 0; i < REFS; i++) begin
            read_real(handle, key, value);
            offset_a[i] = value;
          end
          seen_a = 1;
        end
        "offset_b": begin
          for (int i = 0; i < REFS; i++) begin
            read_real(handle, key, value);
            offset_b[i] = value;
          end
          seen_b = 1;
        end
        default: $fatal(1, "dt_ana_model: %s: unknown key '%0s'", path, key);
      endcase
    end
    $fclose(handle);
    if (!(seen_gain && seen_leak && seen_start && seen_high && seen_low && seen_vos && seen_residue
          && seen_eta && seen_grid && seen_refs && seen_a && seen_b))
      $fatal(1, "dt_ana_model: %s lacks a key", path);
    if (gain_per_chip <= 0.0 || swing_high <= 0.0 || swing_low >= 0.0 || leak_per_chip < -1e-3
        || leak_per_chip > 1e-2
        || start_chips < -0.5 || start_chips > 1.0)
      $fatal(1, "dt_ana_model: %s: gain, leak or swing out of range", path);
    loaded = 1'b1;
  endtask

  task automatic read_real(input integer handle, input reg [8*256-1:0] key, output real value);
    if ($fscanf(handle, " %f", value) != 1)
      $fatal(1, "dt_ana_model: no number after '%0s'", key);
  endtask

  task automatic read_count(input integer handle, input reg [8*256-1:0] key, output int value);
    if ($fscanf(handle, " %d", value) != 1)
      $fatal(1, "dt_ana_model: no count after '%0s'", key);
  endtask

  function automatic logic [7:0] first_character(input reg [8*256-1:0] word);
    for (int i = 255; i >= 0; i--)
      if (word[8 * i +: 8] != 8'd0) return word[8 * i +: 8];
    return 8'd0;
  endfunction

endmodule
