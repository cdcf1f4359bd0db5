`timescale 1ns / 1ps

// The integrator follows the switched-capacitor integrator of Malcovati et al.,
// "Behavioral modeling of switched-capacitor sigma-delta modulators", IEEE
// Transactions on Circuits and Systems I, 2003 (finite gain, settling with
// slew, output swing). Voltages are differential.

// feedback dac, sixteen units
// the units sample the input in p1; on p2d, 10 ns into p2 and after the
// latch, units 0 to 14 move to the reference of their bit and unit 15 to VCM
module gemsig_dac (
  input  logic        clk,
  input  real         units_f [16],
  input  real         full_scale_v,
  input  real         input_v,
  input  logic [14:0] cmp,
  output real         sampling_f,
  output real         charge_c
);

  real feedback_c;

  assign sampling_f = units_f[0] + units_f[1] + units_f[2] + units_f[3] + units_f[4] + units_f[5]
                    + units_f[6] + units_f[7] + units_f[8] + units_f[9] + units_f[10] + units_f[11]
                    + units_f[12] + units_f[13] + units_f[14] + units_f[15];

  always @(negedge clk) begin
    #10;
    feedback_c = 0.0;
    for (int k = 0; k < 15; k++)
      feedback_c = cmp[k] ? feedback_c + units_f[k] : feedback_c - units_f[k];
    charge_c = sampling_f * input_v - full_scale_v * feedback_c;
  end

endmodule

// forward-euler integrator
// charge_c is the charge that its sampling capacitors give up in p2
module gemsig_integrator (
  input  logic clk,
  input  logic reset,
  input  real  charge_c,
  input  real  sampling_f,
  input  real  feedback_f,
  input  real  gain,
  input  real  tau_s,
  input  real  slew_v_per_s,
  input  real  swing_v,
  input  real  offset_v,
  input  real  settle_time_s,
  output real  out_v
);

  // linear settling, or slew then linear settling, over the time of p2
  // Icarus is slow on real arithmetic, so what does not change from cycle to
  // cycle is computed once here
  real ratio, leak, scale, settled_fraction, linear_limit_v;

  assign ratio = sampling_f / feedback_f;
  assign scale = 1.0 / (1.0 + (1.0 + ratio) / gain);
  assign leak = (1.0 + 1.0 / gain) * scale;
  assign settled_fraction = (tau_s > 0.0) ? 1.0 - $exp(-settle_time_s / tau_s) : 1.0;
  assign linear_limit_v = (tau_s > 0.0) ? slew_v_per_s * tau_s : slew_v_per_s * settle_time_s;

  function real slewed(input real size);
    real slewing_s;
    if (tau_s <= 0.0) return slew_v_per_s * settle_time_s;
    slewing_s = size / slew_v_per_s - tau_s;
    if (slewing_s >= settle_time_s) return slew_v_per_s * settle_time_s;
    return size - slew_v_per_s * tau_s * $exp(-(settle_time_s - slewing_s) / tau_s);
  endfunction

  real target, step, next;

  // end of p2
  // finite gain leaves (1 + 1/A) x on the feedback capacitor and shares the
  // charge with the sampling capacitors through the virtual ground at -x/A
  always @(posedge clk)
    if (reset)
      out_v <= 0.0;
    else begin
      target = leak * out_v + scale * (charge_c / feedback_f + ratio * offset_v);
      step = target - out_v;
      if (step > linear_limit_v) next = out_v + slewed(step);
      else if (step < -linear_limit_v) next = out_v - slewed(-step);
      else next = out_v + settled_fraction * step;
      if (next > swing_v) next = swing_v;
      if (next < -swing_v) next = -swing_v;
      out_v <= next;
    end

endmodule

// first integrator with its sixteen dac units
// unit 15 returns to VCM, so the levels fall at (2n - 15)/16 of full scale
module gemsig_integ1 (
  input  logic        clk,
  input  logic        cal,
  input  logic [14:0] cmp,
  input  real         u,
  input  real         noise_v,
  input  real         full_scale_v,
  input  real         dac_units_f [16],
  input  real         feedback_f,
  input  real         gain,
  input  real         tau_s,
  input  real         slew_v_per_s,
  input  real         swing_v,
  input  real         offset_v,
  input  real         settle_time_s,
  output real         x1
);

  real charge_c, sampling_f;

  // kT/C and OTA1 noise ride on the sampled input
  gemsig_dac dac (.clk, .units_f(dac_units_f), .full_scale_v, .input_v(u + noise_v), .cmp, .sampling_f, .charge_c);

  gemsig_integrator integrator (
    .clk, .reset(cal), .charge_c, .sampling_f, .feedback_f, .gain, .tau_s, .slew_v_per_s, .swing_v, .offset_v, .settle_time_s, .out_v(x1)
  );

endmodule

// second integrator, c_s2 samples x1 in p1
module gemsig_integ2 (
  input  logic clk,
  input  logic cal,
  input  real  x1,
  input  real  ratio,
  input  real  gain,
  input  real  tau_s,
  input  real  slew_v_per_s,
  input  real  swing_v,
  input  real  offset_v,
  input  real  settle_time_s,
  output real  x2
);

  real charge_c;

  // c_i2 is the unit of charge here
  assign charge_c = ratio * x1;

  gemsig_integrator integrator (
    .clk, .reset(cal), .charge_c, .sampling_f(ratio), .feedback_f(1.0), .gain, .tau_s, .slew_v_per_s, .swing_v, .offset_v, .settle_time_s, .out_v(x2)
  );

endmodule

// passive adder, both outputs shorted to VCM under CAL
module gemsig_adder (
  input  logic cal,
  input  real  u,
  input  real  x1,
  input  real  x2,
  input  real  weights [3],
  output real  y
);

  assign y = cal ? 0.0 : weights[0] * u + weights[1] * x1 + weights[2] * x2;

endmodule

// trimmed comparator, fires when p1 falls
// under CAL the threshold pair sits at VCM and the half-step capacitor moves
// the trip point half a step lower
module gemsig_comparator (
  input  logic       clk,
  input  logic       cal,
  input  logic [4:0] code,
  input  real        y,
  input  real        threshold_v,
  input  real        offset_v,
  input  real        trim_step_v,
  output logic       decision
);

  real trip_v;

  // the trim bank moves in p1, before the decision
  assign trip_v = offset_v + (real'(code) - 15.5) * trim_step_v + (cal ? -trim_step_v / 2.0 : threshold_v);

  always @(negedge clk) decision <= y > trip_v;

endmodule

module gemsig_quantizer (
  input  logic        clk,
  input  logic        cal,
  input  logic [74:0] trim,
  input  real         y,
  input  real         thresholds_v [15],
  input  real         offsets_v [15],
  input  real         trim_step_v,
  output logic [14:0] cmp
);

  for (genvar k = 0; k < 15; k++) begin : comparator
    gemsig_comparator unit (
      .clk, .cal, .code(trim[5*k +: 5]), .y, .threshold_v(thresholds_v[k]),
      .offset_v(offsets_v[k]), .trim_step_v, .decision(cmp[k])
    );
  end

endmodule

// the analog modulator, joined as in the gemsig subcircuit
module gemsig_modulator (
  input  logic        clk,
  input  logic        cal,
  input  logic [74:0] trim,
  input  real         u,
  input  real         noise_v,
  input  real         full_scale_v,
  input  real         integ1_gain,
  input  real         integ1_tau_s,
  input  real         integ1_slew_v_per_s,
  input  real         integ1_swing_v,
  input  real         integ1_offset_v,
  input  real         integ2_gain,
  input  real         integ2_tau_s,
  input  real         integ2_slew_v_per_s,
  input  real         integ2_swing_v,
  input  real         integ2_offset_v,
  input  real         settle_time_s,
  input  real         integ1_feedback_f,
  input  real         integ2_ratio,
  input  real         dac_units_f [16],
  input  real         adder_weights [3],
  input  real         thresholds_v [15],
  input  real         offsets_v [15],
  input  real         trim_step_v,
  output logic [14:0] cmp,
  output real         x1,
  output real         x2,
  output real         y
);

  gemsig_integ1 integrator1 (
    .clk, .cal, .cmp, .u, .noise_v, .full_scale_v, .dac_units_f, .feedback_f(integ1_feedback_f),
    .gain(integ1_gain), .tau_s(integ1_tau_s), .slew_v_per_s(integ1_slew_v_per_s),
    .swing_v(integ1_swing_v), .offset_v(integ1_offset_v), .settle_time_s, .x1
  );

  gemsig_integ2 integrator2 (
    .clk, .cal, .x1, .ratio(integ2_ratio), .gain(integ2_gain), .tau_s(integ2_tau_s),
    .slew_v_per_s(integ2_slew_v_per_s), .swing_v(integ2_swing_v), .offset_v(integ2_offset_v),
    .settle_time_s, .x2
  );

  gemsig_adder adder (.cal, .u, .x1, .x2, .weights(adder_weights), .y);

  gemsig_quantizer quantizer (.clk, .cal, .trim, .y, .thresholds_v, .offsets_v, .trim_step_v, .cmp);

endmodule

// model top
// reads its parameters from +parameters=FILE and writes the code stream to
// +codes=FILE; with trim codes given it starts with CAL low, otherwise
// gemsig_ctrl calibrates against the model
module gemsig_model;

  localparam real Period = 100.0;
  localparam real Boltzmann = 1.380649e-23;
  localparam int  CalCycleLimit = 256;
  localparam int  Names = 29;
  localparam int  MostTokens = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] cmp;
  logic [74:0] ctrl_trim;
  logic        ctrl_cal;
  logic        cal_done;
  logic [3:0]  dout;
  logic [74:0] trim;
  logic        cal;

  // parameters
  real full_scale_v, integ1_gain, integ1_tau_s, integ1_slew_v_per_s, integ1_swing_v, integ1_offset_v;
  real integ2_gain, integ2_tau_s, integ2_slew_v_per_s, integ2_swing_v, integ2_offset_v;
  real settle_time_s, integ1_feedback_f, integ2_ratio, trim_step_v;
  real ktc_cap_f, ktc_on, temperature_k, ota1_noise_vrms;
  real dac_units_f [16];
  real adder_weights [3];
  real thresholds_v [15];
  real offsets_v [15];
  logic [74:0] given_trim;
  logic        codes_given;

  // run
  real    dc_fs, amplitude_fs, frequency_hz;
  integer seed;
  int     cycles;

  real u = 0.0;
  real noise_v = 0.0;
  real x1, x2, y;

  // gemsig_ctrl is clocked until cal_done rises. Its trim and CAL outputs no
  // longer move from there, and its output register, unused here, would cost
  // a third of the run in Icarus.
  logic ctrl_clk;

  assign ctrl_clk = clk & !cal_done;

  gemsig_ctrl ctrl (.clk(ctrl_clk), .rst_n, .cmp, .trim(ctrl_trim), .cal(ctrl_cal), .cal_done, .dout);

  assign cal  = codes_given ? 1'b0 : ctrl_cal;
  assign trim = codes_given ? given_trim : ctrl_trim;

  gemsig_modulator modulator (
    .clk, .cal, .trim, .u, .noise_v, .full_scale_v,
    .integ1_gain, .integ1_tau_s, .integ1_slew_v_per_s, .integ1_swing_v, .integ1_offset_v,
    .integ2_gain, .integ2_tau_s, .integ2_slew_v_per_s, .integ2_swing_v, .integ2_offset_v,
    .settle_time_s, .integ1_feedback_f, .integ2_ratio, .dac_units_f, .adder_weights,
    .thresholds_v, .offsets_v, .trim_step_v, .cmp, .x1, .x2, .y
  );

  // parameter file
  string names [Names] = '{
    "full_scale_v", "integ1_gain", "integ1_tau_s", "integ1_slew_v_per_s", "integ1_swing_v",
    "integ1_offset_v", "integ2_gain", "integ2_tau_s", "integ2_slew_v_per_s", "integ2_swing_v",
    "integ2_offset_v", "settle_time_s", "integ1_feedback_f", "integ2_ratio", "dac_units_f",
    "adder_weights", "thresholds_v", "offsets_v", "trim_codes", "trim_step_v",
    "ktc_cap_f", "ktc_on", "temperature_k", "ota1_noise_vrms",
    "cycles", "seed", "dc_fs", "amplitude_fs", "frequency_hz"
  };
  bit    seen [Names];
  string tokens [MostTokens];
  int    token_count;
  real   values [MostTokens];

  task automatic split(input string line);
    string token;
    byte   character;
    token_count = 0;
    token = "";
    for (int n = 0; n <= line.len(); n++) begin
      character = (n < line.len()) ? line[n] : 8'd32;
      if (character == 8'd9 || character == 8'd10 || character == 8'd13 || character == 8'd32) begin
        if (token.len() > 0) begin
          if (token_count == MostTokens) $fatal(1, "parameter line with too many values: %s", line);
          tokens[token_count] = token;
          token_count++;
          token = "";
        end
      end else
        token = {token, string'(character)};
    end
  endtask

  // one number, the whole token; inf is allowed for the slew limits
  real parsed;

  function automatic bit parse_real(input string token);
    string rest;
    int matched;
    if (token == "inf" || token == "+inf") begin
      parsed = 1.0e308 * 10.0;
      return 1'b1;
    end
    if (token == "-inf") begin
      parsed = -1.0e308 * 10.0;
      return 1'b1;
    end
    matched = $sscanf(token, "%g%s", parsed, rest);
    return matched == 1 && parsed == parsed;
  endfunction

  task automatic read_values(input string name, input int expected);
    if (token_count - 1 != expected)
      $fatal(1, "parameter %s has %0d values, %0d expected", name, token_count - 1, expected);
    for (int n = 0; n < expected; n++)
      if (parse_real(tokens[n + 1])) values[n] = parsed;
      else $fatal(1, "parameter %s: cannot read '%s'", name, tokens[n + 1]);
  endtask

  function automatic int whole(input string name, input real value);
    if (value != $floor(value) || value < -2.0e9 || value > 2.0e9)
      $fatal(1, "parameter %s: %g is not a whole number", name, value);
    return $rtoi(value);
  endfunction

  task automatic read_parameters(input string path);
    int    file, index;
    string line, name;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    codes_given = 1'b0;
    given_trim = {15{5'b10000}};

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      split(line);
      if (token_count == 0) continue;
      name = tokens[0];
      index = -1;
      for (int n = 0; n < Names; n++) if (names[n] == name) index = n;
      if (index < 0) $fatal(1, "unknown parameter %s", name);
      if (seen[index]) $fatal(1, "parameter %s given twice", name);
      seen[index] = 1'b1;

      if (name == "dac_units_f") begin
        read_values(name, 16);
        for (int k = 0; k < 16; k++) dac_units_f[k] = values[k];
      end else if (name == "adder_weights") begin
        read_values(name, 3);
        for (int k = 0; k < 3; k++) adder_weights[k] = values[k];
      end else if (name == "thresholds_v") begin
        read_values(name, 15);
        for (int k = 0; k < 15; k++) thresholds_v[k] = values[k];
      end else if (name == "offsets_v") begin
        read_values(name, 15);
        for (int k = 0; k < 15; k++) offsets_v[k] = values[k];
      end else if (name == "trim_codes") begin
        if (token_count == 2 && tokens[1] == "none")
          codes_given = 1'b0;
        else begin
          read_values(name, 15);
          for (int k = 0; k < 15; k++) begin
            if (whole(name, values[k]) < 0 || whole(name, values[k]) > 31)
              $fatal(1, "trim code %g out of 0 to 31", values[k]);
            given_trim[5*k +: 5] = 5'(whole(name, values[k]));
          end
          codes_given = 1'b1;
        end
      end else begin
        read_values(name, 1);
        case (index)
          0:  full_scale_v = values[0];
          1:  integ1_gain = values[0];
          2:  integ1_tau_s = values[0];
          3:  integ1_slew_v_per_s = values[0];
          4:  integ1_swing_v = values[0];
          5:  integ1_offset_v = values[0];
          6:  integ2_gain = values[0];
          7:  integ2_tau_s = values[0];
          8:  integ2_slew_v_per_s = values[0];
          9:  integ2_swing_v = values[0];
          10: integ2_offset_v = values[0];
          11: settle_time_s = values[0];
          12: integ1_feedback_f = values[0];
          13: integ2_ratio = values[0];
          19: trim_step_v = values[0];
          20: ktc_cap_f = values[0];
          21: ktc_on = values[0];
          22: temperature_k = values[0];
          23: ota1_noise_vrms = values[0];
          24: cycles = whole(name, values[0]);
          25: seed = whole(name, values[0]);
          26: dc_fs = values[0];
          27: amplitude_fs = values[0];
          28: frequency_hz = values[0];
          default: $fatal(1, "parameter %s has no place", name);
        endcase
      end
    end
    $fclose(file);

    for (int n = 0; n < Names; n++)
      if (!seen[n]) $fatal(1, "parameter %s missing from %s", names[n], path);
    if (cycles < 1) $fatal(1, "cycles must be at least 1");
  endtask

  // input and noise for the next cycle, sampled in p1
  // kT/C of both sides in both phases is one draw of 4kT/C. OTA1 noise per
  // sample is an estimate from .noise, because ngspice has no periodic noise
  // analysis. Each draw has a resolution of 1e-6 sigma.
  real ktc_vrms, noise_next_v;

  // the sine comes from a rotating phasor, because sin() is a costly system
  // function in Icarus; its rounding error stays near 1e-12 over 1e6 cycles
  real sine = 0.0, cosine = 1.0, turn_sin, turn_cos, rotated;

  always @(posedge clk) begin
    u <= full_scale_v * (dc_fs + amplitude_fs * sine);
    rotated = sine * turn_cos + cosine * turn_sin;
    cosine = cosine * turn_cos - sine * turn_sin;
    sine = rotated;
    noise_next_v = 0.0;
    if (ktc_on != 0.0) noise_next_v = ktc_vrms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    if (ota1_noise_vrms != 0.0)
      noise_next_v = noise_next_v + ota1_noise_vrms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    noise_v <= noise_next_v;
  end

  always #(Period / 2.0) if (cycles > 0) clk = ~clk;

  string parameter_path, codes_path, line;
  string code_names [16] = '{"0\n", "1\n", "2\n", "3\n", "4\n", "5\n", "6\n", "7\n",
                             "8\n", "9\n", "10\n", "11\n", "12\n", "13\n", "14\n", "15\n"};
  int    codes_file, cal_cycles, code;

  initial begin
    cycles = 0;
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
    read_parameters(parameter_path);
    #1;
    ktc_vrms = $sqrt(4.0 * Boltzmann * temperature_k / ktc_cap_f);
    turn_sin = $sin(2.0 * 3.14159265358979 * frequency_hz * Period * 1.0e-9);
    turn_cos = $cos(2.0 * 3.14159265358979 * frequency_hz * Period * 1.0e-9);

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);

    // calibration
    cal_cycles = 0;
    if (!codes_given) begin
      repeat (4) @(posedge clk);
      #30 rst_n = 1'b1;
      while (cal) begin
        @(posedge clk);
        cal_cycles++;
        #1;
        if (cal_cycles > CalCycleLimit) $fatal(1, "calibration did not end in %0d cycles", CalCycleLimit);
      end
    end

    $fwrite(codes_file, "cal_cycles %0d\n", cal_cycles);
    $fwrite(codes_file, "trim_codes");
    for (int k = 0; k < 15; k++) $fwrite(codes_file, " %0d", trim[5*k +: 5]);
    $fwrite(codes_file, "\ncodes %0d\n", cycles);

    // loop
    // codes go out 64 to a write, because each write is a costly system task
    line = "";
    for (int n = 1; n <= cycles; n++) begin
      @(negedge clk);
      #1 code = $countones(cmp);
      line = {line, code_names[code]};
      if (n % 64 == 0 || n == cycles) begin
        $fwrite(codes_file, "%s", line);
        line = "";
      end
    end
    $fwrite(codes_file, "end\n");
    $fclose(codes_file);
    $finish(0);
  end

endmodule
