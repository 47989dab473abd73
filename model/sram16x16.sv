`timescale 1ns/1fs

package sram16x16_read_path;

  localparam int PARAMETER_COUNT = 16;

  // parameter file names, in the order of the value array
  localparam int VDD              = 0;
  localparam int T_RWL            = 1;
  localparam int T_WL             = 2;
  localparam int RBL1_SLOPE       = 3;
  localparam int INV1_TRIP        = 4;
  localparam int T_INV1           = 5;
  localparam int RBL2_SLOPE       = 6;
  localparam int DRIVER_TRIP      = 7;
  localparam int T_DRIVER         = 8;
  localparam int I_CELL           = 9;
  localparam int I_CELL_SIGMA     = 10;
  localparam int C_BL             = 11;
  localparam int SA_OFFSET_MEAN   = 12;
  localparam int SA_OFFSET_SIGMA  = 13;
  localparam int T_SENSE          = 14;
  localparam int T_OUT            = 15;

  real value [PARAMETER_COUNT];
  bit  loaded = 1'b0;

  longint unsigned random_state = 64'd1;
  real spare_normal;
  bit  spare_valid = 1'b0;

  function automatic string parameter_name(input int index);
    case (index)
      VDD:             return "vdd";
      T_RWL:           return "t_rwl_s";
      T_WL:            return "t_wl_s";
      RBL1_SLOPE:      return "rbl1_slope_v_per_s";
      INV1_TRIP:       return "inv1_trip_v";
      T_INV1:          return "t_inv1_s";
      RBL2_SLOPE:      return "rbl2_slope_v_per_s";
      DRIVER_TRIP:     return "driver_trip_v";
      T_DRIVER:        return "t_driver_s";
      I_CELL:          return "i_cell_a";
      I_CELL_SIGMA:    return "i_cell_sigma_a";
      C_BL:            return "c_bl_f";
      SA_OFFSET_MEAN:  return "sa_offset_mean_v";
      SA_OFFSET_SIGMA: return "sa_offset_sigma_v";
      T_SENSE:         return "t_sense_s";
      T_OUT:           return "t_out_s";
      default:         return "";
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (name == parameter_name(index))
        return index;
    return -1;
  endfunction

  function automatic bit is_space(input byte character);
    // codes, because Icarus reads "\r" as a plain r
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // decimal number with optional sign, fraction and exponent
  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    if (text.len() == 0)
      return 1'b0;
    if (text[0] == "+" || text[0] == "-")
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return position == text.len();
  endfunction

  // returns the number of errors, each printed with its line
  function automatic int load_parameters(input string path);
    int file, line_number, errors, index, start, position, count;
    logic [PARAMETER_COUNT-1:0] seen;
    string line, name, number, token;

    errors = 0;
    line_number = 0;
    loaded = 1'b0;
    seen = '0;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model error: cannot open parameter file %s", path);
      return 1;
    end

    while ($fgets(line, file) != 0) begin
      line_number++;
      count = 0;
      position = 0;
      while (position < line.len() && line[position] != "#") begin
        if (is_space(line[position])) begin
          position++;
        end else begin
          start = position;
          while (position < line.len() && !is_space(line[position]) && line[position] != "#")
            position++;
          token = line.substr(start, position - 1);
          if (count == 0)
            name = token;
          else if (count == 1)
            number = token;
          count++;
        end
      end

      if (count == 0)
        continue;
      if (count != 2) begin
        $display("model error: %s:%0d: expected 'name value'", path, line_number);
        errors++;
        continue;
      end
      index = parameter_index(name);
      if (index < 0) begin
        $display("model error: %s:%0d: unknown parameter %s", path, line_number, name);
        errors++;
      end else if (seen[index]) begin
        $display("model error: %s:%0d: %s given twice", path, line_number, name);
        errors++;
      end else if (!is_number(number)) begin
        $display("model error: %s:%0d: %s has no number: %s", path, line_number, name, number);
        errors++;
      end else begin
        seen[index] = 1'b1;
        value[index] = number.atoreal();
      end
    end
    $fclose(file);

    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!seen[index]) begin
        $display("model error: %s: %s is missing", path, parameter_name(index));
        errors++;
      end
    if (errors == 0)
      errors = check_ranges();
    loaded = errors == 0;
    return errors;
  endfunction

  function automatic int check_ranges();
    int errors = 0;
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (value[index] < 0.0 && index != SA_OFFSET_MEAN) begin
        $display("model error: %s is negative", parameter_name(index));
        errors++;
      end
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if ((index == VDD || index == RBL1_SLOPE || index == RBL2_SLOPE || index == I_CELL
           || index == C_BL) && value[index] <= 0.0) begin
        $display("model error: %s must be above 0", parameter_name(index));
        errors++;
      end
    if (value[INV1_TRIP] >= value[VDD] || value[DRIVER_TRIP] >= value[VDD]) begin
      $display("model error: a trip voltage is not below vdd");
      errors++;
    end
    return errors;
  endfunction

  // read path
  function automatic real replica_stage_s(input real slope_v_per_s, input real trip_v);
    return (value[VDD] - trip_v) / slope_v_per_s;
  endfunction

  function automatic real rbl1_discharge_s();
    return replica_stage_s(value[RBL1_SLOPE], value[INV1_TRIP]);
  endfunction

  function automatic real rbl2_discharge_s();
    return replica_stage_s(value[RBL2_SLOPE], value[DRIVER_TRIP]);
  endfunction

  function automatic real sae_time_s();
    return value[T_RWL] + rbl1_discharge_s() + value[T_INV1] + rbl2_discharge_s()
           + value[T_DRIVER];
  endfunction

  function automatic real bitline_dv_v(input real cell_current_a, input real sae_s);
    real dv_v;
    dv_v = cell_current_a * (sae_s - value[T_WL]) / value[C_BL];
    // the bitline stops at VSS, so the differential never exceeds the supply
    return (dv_v > value[VDD]) ? value[VDD] : dv_v;
  endfunction

  // the latch resolves the wrong way when dv is below the offset
  function automatic bit sense_correct(input real dv_v, input real offset_v);
    return dv_v >= offset_v;
  endfunction

  function automatic real access_time_s(input real sae_s);
    return sae_s + value[T_SENSE] + value[T_OUT];
  endfunction

  // mismatch draws (splitmix64 and Box-Muller)
  function automatic void seed_random(input longint unsigned seed);
    random_state = seed;
    spare_valid = 1'b0;
  endfunction

  function automatic longint unsigned next_random();
    longint unsigned mixed;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    return mixed ^ (mixed >> 31);
  endfunction

  // uniform in (0, 1), never 0 so the logarithm stays finite
  function automatic real uniform();
    return (real'(next_random() >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real standard_normal();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return spare_normal;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare_normal = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

  function automatic real draw_cell_current_a();
    return value[I_CELL] + value[I_CELL_SIGMA] * standard_normal();
  endfunction

  function automatic real draw_offset_v();
    return value[SA_OFFSET_MEAN] + value[SA_OFFSET_SIGMA] * standard_normal();
  endfunction

endpackage

module sram16x16 (
  input  logic        clk,
  input  logic        pd,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [15:0] dout,
  output logic        ready
);

  import sram16x16_read_path::*;

  localparam real NS_PER_S = 1.0e9;

  wire header_on, discharge, wl_clamp, prst, iso_n, clock_enable;

  // the periphery's registers are clocked through the gate on VDD
  wire clk_periphery = clk & clock_enable;

  // always-on array, and one mismatch value per cell and sense amplifier
  logic [15:0] memory [16];
  real cell_current_a [16][16];
  real offset_v [16];

  logic [15:0] latch;
  logic        rwl1, rwl2, sae;
  logic [15:0] wl;
  real         dv_v [16];
  int          model_errors = 0;

  logic        read_busy = 1'b0;
  logic [3:0]  read_word;
  event        read_start;

  sequencer sequencer (
    .clk          (clk),
    .pd           (pd),
    .header_on    (header_on),
    .discharge    (discharge),
    .wl_clamp     (wl_clamp),
    .prst         (prst),
    .iso_n        (iso_n),
    .ready        (ready),
    .clock_enable (clock_enable)
  );

  initial begin
    rwl1  = 1'b0;
    rwl2  = 1'b0;
    sae   = 1'b0;
    wl    = '0;
    latch = 'x;
  end

  task automatic set_nominal();
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      offset_v[bit_index] = value[SA_OFFSET_MEAN];
      for (int word = 0; word < 16; word++)
        cell_current_a[bit_index][word] = value[I_CELL];
    end
  endtask

  task automatic draw_mismatch();
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      offset_v[bit_index] = draw_offset_v();
      for (int word = 0; word < 16; word++)
        cell_current_a[bit_index][word] = draw_cell_current_a();
    end
  endtask

  // input registers: ce is gated by pd, and prst holds the access registers
  // clear until the sequencer is ON
  always @(posedge clk_periphery) begin
    if (ce === 1'b1 && pd === 1'b0 && prst === 1'b0) begin
      if (!loaded) begin
        $display("model error at %0.3f ns: access before the parameters were loaded", $realtime);
        model_errors++;
      end else if ($isunknown(addr)) begin
        $display("model error at %0.3f ns: address %b at an access", $realtime, addr);
        model_errors++;
      end else if (we === 1'b1) begin
        memory[addr] <= din;
      end else if (we === 1'b0) begin
        if (read_busy) begin
          $display("model error at %0.3f ns: read issued before the last one ended", $realtime);
          model_errors++;
        end else begin
          read_word = addr;
          -> read_start;
        end
      end else begin
        $display("model error at %0.3f ns: we is %b at an access", $realtime, we);
        model_errors++;
      end
    end else if (pd === 1'b0 && prst === 1'b0 && ce !== 1'b0) begin
      $display("model error at %0.3f ns: ce is %b in ON", $realtime, ce);
      model_errors++;
    end
  end

  // read path, one segment after another
  always @(read_start) begin : read_path
    real sae_s;
    logic [15:0] stored;
    logic [15:0] resolved;

    read_busy = 1'b1;
    stored = memory[read_word];
    sae_s = sae_time_s();

    fork
      begin
        #(value[T_WL] * NS_PER_S);
        wl[read_word] = ~wl_clamp;
      end
      begin
        #(value[T_RWL] * NS_PER_S);
        rwl1 = ~wl_clamp;
        #(rbl1_discharge_s() * NS_PER_S);
        #(value[T_INV1] * NS_PER_S);
        rwl2 = rwl1;
        #(rbl2_discharge_s() * NS_PER_S);
        #(value[T_DRIVER] * NS_PER_S);
        sae = rwl2;
      end
    join

    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      dv_v[bit_index] = bitline_dv_v(cell_current_a[bit_index][read_word], sae_s);
      if (sense_correct(dv_v[bit_index], offset_v[bit_index]))
        resolved[bit_index] = stored[bit_index];
      else
        resolved[bit_index] = ~stored[bit_index];
    end
    wl   = '0;
    rwl1 = 1'b0;
    rwl2 = 1'b0;

    #(value[T_SENSE] * NS_PER_S);
    if (sae === 1'b1 && iso_n === 1'b1)
      latch = resolved;
    sae = 1'b0;

    #(value[T_OUT] * NS_PER_S);
    if (iso_n === 1'b1)
      dout = latch;
    read_busy = 1'b0;
  end

  // the isolation gate holds dout at 0, and the output latch is cleared, while iso_n is low
  always @(iso_n)
    if (iso_n !== 1'b1) begin
      latch = iso_n === 1'b0 ? '0 : 'x;
      dout  = latch;
    end

endmodule
