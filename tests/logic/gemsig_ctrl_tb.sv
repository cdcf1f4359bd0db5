`timescale 1ns / 1ps

module gemsig_ctrl_tb;

  localparam real Period = 100.0;
  localparam real AdderGain = 0.177;
  localparam real FullScale = 1.0;
  localparam int  ExpectedCalCycles = 22;
  localparam int  CalCycleLimit = 64;
  localparam int  RandomDraws = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] cmp = '0;
  logic [74:0] trim;
  logic        cal;
  logic        cal_done;
  logic [3:0]  dout;

  gemsig_ctrl dut (.*);

  always #(Period / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // adder and quantizer of the real-number model
  // The adder sees the bench's input on its u branch and nothing on x1 and
  // x2, so its output is the input, or VCM under CAL.
  real vin_v = 0.0;
  real zero_v = 0.0;
  real weights [3] = '{1.0, 2.0, 1.0};
  real y_v;
  real thresholds_v [15];
  real offsets_v [15];
  real step_v;
  logic [14:0] decisions;

  gemsig_adder adder (.cal, .u(vin_v), .x1(zero_v), .x2(zero_v), .weights, .y(y_v));

  gemsig_quantizer quantizer (
    .clk, .cal, .trim, .y(y_v), .thresholds_v, .offsets_v, .trim_step_v(step_v), .cmp(decisions)
  );

  // disturbed decisions into gemsig_ctrl
  // A decision taken right after its trim moved is inverted, so the FSM must
  // let one cycle pass. glitch_vote[k] = n inverts vote n of every bit of
  // comparator k.
  real offset_mv [15];
  real step_mv;
  int  glitch_vote [15];
  int  edges_since_release = -1;
  logic [74:0] trim_at_last_firing;
  logic        override_on = 1'b0;
  logic [14:0] override;

  always @(negedge clk) begin
    logic [14:0] decision;
    int next_edge;
    #2;
    next_edge = edges_since_release + 1;
    decision = decisions;
    for (int k = 0; k < 15; k++) begin
      if (trim[5*k +: 5] !== trim_at_last_firing[5*k +: 5]) decision[k] = !decision[k];
      if (cal && next_edge >= 3 && glitch_vote[k] == (next_edge - 3) % 4) decision[k] = !decision[k];
    end
    trim_at_last_firing = trim;
    cmp = override_on ? override : decision;
  end

  function automatic real threshold_mv(input int k);
    return AdderGain * (2 * k - 14) / 16.0 * FullScale * 1000.0;
  endfunction

  function automatic int code_of(input logic [74:0] word, input int k);
    return int'(word[5*k +: 5]);
  endfunction

  task automatic load_quantizer;
    for (int k = 0; k < 15; k++) begin
      thresholds_v[k] = threshold_mv(k) * 1.0e-3;
      offsets_v[k] = offset_mv[k] * 1.0e-3;
    end
    step_v = step_mv * 1.0e-3;
  endtask

  // reference search result
  // the nearest code to the untrimmed offset, clipped to the trim range
  function automatic int nearest_code(input int k);
    int code;
    code = $rtoi($floor(15.5 - offset_mv[k] / step_mv + 0.5));
    if (code < 0) code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  // one calibration and a ramp through every threshold
  task automatic run_scenario(input string name, input int reset_cycles, input int abort_after);
    int cal_fall, done_rise;
    logic [74:0] trim_final;
    logic [14:0] sampled;
    real residual;

    $display("scenario %s", name);
    load_quantizer();
    vin_v = 0.0;

    @(posedge clk);
    #30 rst_n = 1'b0;
    edges_since_release = -1;
    #1;
    if (trim !== {15{5'b10000}}) fail($sformatf("%s: trim not at mid-scale in reset", name));
    if (cal !== 1'b1 || cal_done !== 1'b0 || dout !== 4'd0)
      fail($sformatf("%s: cal %b cal_done %b dout %b in reset", name, cal, cal_done, dout));

    repeat (reset_cycles) begin
      @(posedge clk);
      #1;
      if (trim !== {15{5'b10000}} || cal !== 1'b1 || cal_done !== 1'b0 || dout !== 4'd0)
        fail($sformatf("%s: outputs moved during reset", name));
    end

    #29 rst_n = 1'b1;
    edges_since_release = 0;

    if (abort_after > 0) begin
      repeat (abort_after) begin
        @(posedge clk);
        edges_since_release++;
      end
      #20 rst_n = 1'b0;
      #1;
      if (trim !== {15{5'b10000}} || cal !== 1'b1)
        fail($sformatf("%s: reset during calibration did not clear at once", name));
      repeat (3) @(posedge clk);
      #29 rst_n = 1'b1;
      edges_since_release = 0;
    end

    cal_fall = 0;
    done_rise = 0;
    while (cal_fall == 0 && edges_since_release < 2 * CalCycleLimit) begin
      @(posedge clk);
      sampled = cmp;
      edges_since_release++;
      #1;
      if (cal === 1'b0) cal_fall = edges_since_release;
      if (cal_done !== 1'b0) fail($sformatf("%s: cal_done high during calibration", name));
      if (dout !== 4'd0) fail($sformatf("%s: dout %0d released during calibration", name, dout));
    end

    if (cal_fall == 0) begin
      fail($sformatf("%s: cal never fell", name));
      return;
    end
    if (cal_fall > CalCycleLimit) fail($sformatf("%s: cal fell after %0d cycles", name, cal_fall));
    if (cal_fall != ExpectedCalCycles)
      fail($sformatf("%s: cal fell after %0d cycles, %0d expected", name, cal_fall, ExpectedCalCycles));
    $display("  cal fell %0d cycles after reset release", cal_fall);

    trim_final = trim;
    for (int k = 0; k < 15; k++) begin
      residual = offset_mv[k] + (code_of(trim_final, k) - 15.5) * step_mv;
      if (code_of(trim_final, k) != nearest_code(k))
        fail($sformatf("%s: comparator %0d code %0d, %0d expected (offset %0.3f mV)",
                       name, k, code_of(trim_final, k), nearest_code(k), offset_mv[k]));
      if ($abs(offset_mv[k]) < 15.5 * step_mv && $abs(residual) > step_mv / 2.0)
        fail($sformatf("%s: comparator %0d residual %0.2f mV", name, k, residual));
    end

    // release one edge after cal falls
    @(posedge clk);
    sampled = cmp;
    edges_since_release++;
    #1;
    if (cal_done !== 1'b1) fail($sformatf("%s: cal_done not high one edge after cal fell", name));
    else done_rise = edges_since_release;
    if (dout !== 4'($countones(sampled)))
      fail($sformatf("%s: first released dout %0d, %0d expected", name, dout, $countones(sampled)));

    // ramp through all thresholds, one step a cycle
    for (int n = 0; n <= 60; n++) begin
      vin_v = (threshold_mv(0) - 45.0 + n * (threshold_mv(14) - threshold_mv(0) + 90.0) / 60.0) * 1.0e-3;
      @(posedge clk);
      sampled = cmp;
      edges_since_release++;
      #1;
      if (dout !== 4'($countones(sampled)))
        fail($sformatf("%s: dout %0d for cmp %b", name, dout, sampled));
      if (cal !== 1'b0 || cal_done !== 1'b1) fail($sformatf("%s: cal or cal_done moved after calibration", name));
      if (trim !== trim_final) fail($sformatf("%s: trim moved after calibration", name));
    end
    if ($countones(sampled) != 15) fail($sformatf("%s: ramp did not reach the top", name));
  endtask

  // bubble in the thermometer code
  task automatic check_bubbles;
    logic [14:0] pattern [4];
    pattern[0] = 15'b000_0000_1011_1111;
    pattern[1] = 15'b111_1111_1111_1111;
    pattern[2] = 15'b000_0000_0000_0000;
    pattern[3] = 15'b101_0101_0101_0101;
    for (int n = 0; n < 4; n++) begin
      @(posedge clk);
      override_on = 1'b1;
      override = pattern[n];
      @(posedge clk);
      #1;
      if (dout !== 4'($countones(pattern[n])))
        fail($sformatf("bubbles: dout %0d for cmp %b", dout, pattern[n]));
    end
    override_on = 1'b0;
  endtask

  // random offsets across +-30 mV
  // every third comparator lies within a quarter step of a code boundary,
  // which falls where the offset is a whole number of steps
  integer seed;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($dist_uniform(seed, 0, 1000000) / 1.0e6);
  endfunction

  task automatic draw_offsets(input int draw);
    real distance;
    seed = 1000 + draw;
    for (int k = 0; k < 15; k++) begin
      if (k % 3 == 0) begin
        distance = uniform(0.02, 0.25) * step_mv;
        if ($dist_uniform(seed, 0, 1) == 1) distance = -distance;
        offset_mv[k] = $dist_uniform(seed, -14, 14) * step_mv + distance;
      end else
        offset_mv[k] = uniform(-30.0, 30.0);
      glitch_vote[k] = $dist_uniform(seed, 0, 4);
    end
  endtask

  real reversed [15];
  real steps [3] = '{1.935, 1.965, 2.0};

  initial begin

    for (int k = 0; k < 15; k++) glitch_vote[k] = 0;
    trim_at_last_firing = {15{5'b10000}};

    // both signs, unequal, two beyond reach
    step_mv = 2.0;
    offset_mv = '{0.3, -0.7, 5.1, -12.9, 17.3, -22.1, 35.0, -35.0,
                  30.9, -30.9, 8.8, -3.3, 1.1, -1.9, 24.6};
    glitch_vote[3] = 1;
    glitch_vote[8] = 2;
    glitch_vote[12] = 3;
    run_scenario("typical step", 4, 0);

    // the same offsets reversed and negated with a coarse step
    step_mv = 3.0;
    for (int k = 0; k < 15; k++) reversed[k] = -offset_mv[14 - k];
    for (int k = 0; k < 15; k++) offset_mv[k] = reversed[k];
    for (int k = 0; k < 15; k++) glitch_vote[k] = (k % 4 == 1) ? 1 + k % 3 : 0;
    run_scenario("coarse step", 2, 0);

    // fine step, so part of the bank is out of reach, and a reset mid-search
    step_mv = 1.3;
    offset_mv = '{-19.7, 21.0, 4.4, -6.1, 13.2, -0.2, 19.9, -25.3,
                  9.7, -15.0, 2.6, -9.4, 26.8, -1.2, 0.65};
    for (int k = 0; k < 15; k++) glitch_vote[k] = (k % 3 == 0) ? 3 : 0;
    run_scenario("fine step, reset mid-search", 3, 11);

    for (int draw = 0; draw < RandomDraws; draw++) begin
      step_mv = steps[draw % 3];
      draw_offsets(draw);
      run_scenario($sformatf("draw %0d, step %0.3f mV", draw, step_mv), 2 + draw % 3, 0);
    end

    check_bubbles();

    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #1ms;
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
