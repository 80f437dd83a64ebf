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
  localparam int LANES_MAX = 32;
  localparam real SUBTRACTION_OHMS = 1.0e6;  // each dt_sa, from each reference pin to a lane output
  localparam real OFFSET_SOURCE_OHMS = 2.0e3; // reference source of the sa_offset deck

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
  real memory_value [16];             // share of the previous chip that the VGA still passes, per code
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
  int  chip_index = 0;                // integrated chips since reset
  real vga_before = 0.0;              // VGA output of the chip before, memory excluded

  // SENSORS AND LANES ON ONE LINE
  // With lanes at 0 the single channel runs from the ports. Otherwise sensor i and lane i share the
  // main code shifted by lane_shift[i]; drive and step_v are not read, pn and pnb only say whether the
  // mixers pass, and out_v, cmp_a and cmp_b follow lane 0.
  int  lanes = 0;
  real source_ohms = OFFSET_SOURCE_OHMS;  // source resistance of both reference pairs
  int  lane_shift [LANES_MAX];
  bit  lane_code [LANES_MAX][CHIPS];
  real sensor_step [LANES_MAX];
  int  sensor_sign [LANES_MAX];       // 1, -1, or 0 for a sensor that holds its level
  bit  sensor_level [LANES_MAX];
  bit  sensor_reset [LANES_MAX];
  real lane_out [LANES_MAX];
  bit  lane_cmp_a [LANES_MAX];
  bit  lane_cmp_b [LANES_MAX];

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

  // SETTLING MEMORY
  // eta is measured on a pattern to which the chip before adds nothing, so it already holds the share
  // m that a chip loses; what the VGA passes of the chip before is then m/(1 - m) of it, relative to eta.
  // Only the line of several sensors carries it. On the main code alone the chip before adds nothing
  // over a symbol but for the leak's weighting (0.2 uV at ss_hot), so the ports' path and
  // symbol_output() leave it out and keep the single channel's figures.
  function automatic real settled(input int code_value, input real v_now, input real v_before);
    real share;
    share = memory_value[code_value];
    if (share == 0.0) return v_now;
    return v_now + share / (1.0 - share) * v_before;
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
      chip_index = 0;
      for (int i = 0; i < lanes; i++) begin
        lane_out[i] = 0.0;
        sensor_reset[i] = sensor_level[i];
      end
    end else if (pn !== pnb) begin
      real v_in;
      real v_now;
      real v_vga;
      if (lanes > 0 && chip_index >= CHIPS)
        $fatal(1, "dt_ana_model: more than %0d chips integrated without a reset", CHIPS);
      if (lanes == 0)
        v_in = step_v * ((drive ? 1.0 : 0.0) - drive_reset);
      else
        v_in = line_input(chip_index);
      v_now = vga(code, v_in);
      if (first_chip)
        vga_before = vga(code, 0.0);
      v_vga = (lanes == 0) ? v_now : settled(code, v_now, vga_before);
      vga_before = v_now;
      if (lanes == 0)
        out_v = integrate(out_v, pn ? v_vga : -v_vga, first_chip);
      else begin
        for (int i = 0; i < lanes; i++)
          lane_out[i] = integrate(lane_out[i], lane_code[i][chip_index] ? v_vga : -v_vga, first_chip);
        out_v = lane_out[0];
      end
      first_chip = 1'b0;
      chip_index++;
    end
  end

  // The VGA input is the sum of every sensor's change since the last reset, so the table is read at
  // the sum (a sum outside it is fatal, as for one sensor).
  function automatic real line_input(input int chip);
    real sum;
    sum = 0.0;
    for (int i = 0; i < lanes; i++) begin
      if (sensor_sign[i] != 0)
        sensor_level[i] = lane_code[i][chip] ^ (sensor_sign[i] < 0);
      sum += sensor_step[i] * ((sensor_level[i] ? 1.0 : 0.0) - (sensor_reset[i] ? 1.0 : 0.0));
    end
    return sum;
  endfunction

  // REFERENCE LOADING
  // Each dt_sa draws (V_ref + V_lane)/1 MOhm, in differential terms, through the reference's source,
  // so lanes that sit positive lower every threshold.
  // The comparator errors were measured with one dt_sa on a 2 kOhm source, so they hold that lane's
  // own share at that source; only the difference to it and the other lanes' shares are added.
  function automatic real reference_shift(input real reference, input int lane);
    real shift;
    shift = (OFFSET_SOURCE_OHMS - source_ohms) * (reference + lane_out[lane]);
    for (int j = 0; j < lanes; j++)
      if (j != lane) shift -= source_ohms * (reference + lane_out[j]);
    return shift / SUBTRACTION_OHMS;
  endfunction

  always @(posedge clk_cmp) begin
    if (lanes == 0) begin
      cmp_a = out_v > ref_a + threshold_error(ref_a, 1'b1);
      cmp_b = out_v > ref_b + threshold_error(ref_b, 1'b0);
    end else begin
      real error_a;
      real error_b;
      error_a = threshold_error(ref_a, 1'b1);
      error_b = threshold_error(ref_b, 1'b0);
      for (int i = 0; i < lanes; i++) begin
        lane_cmp_a[i] = lane_out[i] > ref_a + error_a + reference_shift(ref_a, i);
        lane_cmp_b[i] = lane_out[i] > ref_b + error_b + reference_shift(ref_b, i);
      end
      cmp_a = lane_cmp_a[0];
      cmp_b = lane_cmp_b[0];
    end
  end

  // LINE SET-UP
  // A line of count sensors and lanes, whose references come through source Ohms.
  task automatic set_line(input int count, input real source);
    if (count < 1 || count > LANES_MAX)
      $fatal(1, "dt_ana_model: %0d sensors on a line, 1 to %0d", count, LANES_MAX);
    if (source < 0.0 || source > 1.0e4)
      $fatal(1, "dt_ana_model: reference source of %g Ohm", source);
    lanes = count;
    source_ohms = source;
    for (int i = 0; i < count; i++) begin
      lane_shift[i] = -1;
      sensor_step[i] = 0.0;
      sensor_sign[i] = 1;
      sensor_level[i] = 1'b0;
      sensor_reset[i] = 1'b0;
      lane_out[i] = 0.0;
      lane_cmp_a[i] = 1'b0;
      lane_cmp_b[i] = 1'b0;
    end
  endtask

  // Sensor and lane index on the code of the given shift, with its step in V.
  task automatic set_sensor(input int index, input int shift, input real step);
    if (index < 0 || index >= lanes)
      $fatal(1, "dt_ana_model: sensor %0d on a line of %0d", index, lanes);
    if (shift < 0 || shift > CHIPS - 2)
      $fatal(1, "dt_ana_model: shift %0d is not 0 to %0d chips", shift, CHIPS - 2);
    if (step <= 0.0 || step > 0.1)
      $fatal(1, "dt_ana_model: sensor step %g V is not within 0 to 100 mV", step);
    for (int i = 0; i < lanes; i++)
      if (i != index && lane_shift[i] == shift)
        $fatal(1, "dt_ana_model: sensors %0d and %0d share shift %0d", i, index, shift);
    lane_shift[index] = shift;
    sensor_step[index] = step;
    for (int chip = 0; chip < CHIPS - 1; chip++)
      lane_code[index][chip] = main_code[(chip + shift) % (CHIPS - 1)];
    lane_code[index][CHIPS - 1] = 1'b0;
  endtask

  // The sign of one sensor from the next frame on; set it before the frame's first chip.
  task automatic set_sign(input int index, input int value);
    if (index < 0 || index >= lanes)
      $fatal(1, "dt_ana_model: sensor %0d on a line of %0d", index, lanes);
    if (value < -1 || value > 1)
      $fatal(1, "dt_ana_model: sign %0d of sensor %0d", value, index);
    sensor_sign[index] = value;
  endtask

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
    foreach (memory_value[i]) memory_value[i] = 0.0;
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
        // Optional: files of one sensor (logic cases, the no-signal model) leave it out, and for one
        // sensor on the main code the chip before adds nothing over a symbol.
        "memory": begin
          for (int c = 0; c < 16; c++) begin
            read_real(handle, key, value);
            if (value < 0.0 || value >= 0.5)
              $fatal(1, "dt_ana_model: %s: memory %g at code %0d", path, value, c);
            memory_value[c] = value;
          end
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
