// Self-checking bench of the sequencer inside the real-number model

`timescale 1ns/1ps

module logic_tb;

  localparam real UNIT = 34e-15;
  localparam real VREF = 1.5;
  localparam real VCM_IN = 0.75;
  localparam real TOP_PARASITIC_UNITS = 5.5;
  localparam real NOISE_V = 0.36e-3;
  localparam int CONVERSION = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_start = 1'b0;
  real vinp = VCM_IN;
  real vinn = VCM_IN;
  logic [11:0] data;
  logic valid, cal_busy;

  hogbit_model model (.*);

  always #31.25 clk = ~clk;

  // A bench that stalls stops after this many clock cycles
  longint cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (cycles > 2000000)
      $fatal(1, "logic_tb: no end after %0d clock cycles", cycles);
  end

  // Checks

  string case_name = "";
  int failures = 0;
  int checks = 0;
  int misses = 0;
  bit listed_miss = 1'b0;

  // A case run as a listed miss prints its failed checks without counting them
  function automatic void check(input bit condition, input string what);
    checks++;
    if (!condition && listed_miss) begin
      misses++;
      $display("listed miss %s: %s", case_name, what);
    end else if (!condition) begin
      failures++;
      $display("failed %s: %s", case_name, what);
    end
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Parameters

  function automatic string side_name(input int s);
    return s == 0 ? "p" : "n";
  endfunction

  task automatic set(input string name, input real value);
    if (!model.set_parameter(name, value))
      $fatal(1, "logic_tb: unknown parameter %s", name);
  endtask

  function automatic real msb_units(input int k);
    return k >= 7 ? real'(1 << (k - 7)) : k == 6 ? 1.0 : 0.0;
  endfunction

  function automatic real lsb_units(input int k);
    return k >= 4 && k <= 5 ? 16.0 : k < 4 ? real'(1 << k) : 0.0;
  endfunction

  // Exact unit ratios, the plan's top-plate parasitic, no bridge-node parasitic.
  // temp_k of zero leaves out kT/C noise, and noise_v of zero the comparator's.
  task automatic ideal_array();
    set("vref", VREF);
    set("vcm_in", VCM_IN);
    set("vcm_top", 0.5);
    set("temp_k", 0.0);
    for (int s = 0; s < 2; s++) begin
      string side;
      side = side_name(s);
      for (int k = 0; k < 12; k++) begin
        set($sformatf("top_%s_bp%0d", side, k), msb_units(k) * UNIT);
        set($sformatf("bridge_%s_bp%0d", side, k), lsb_units(k) * UNIT);
      end
      set({"top_", side, "_lift"}, 0.0);
      set({"top_", side, "_ground"}, TOP_PARASITIC_UNITS * UNIT);
      set({"bridge_", side, "_top"}, 2.0 * UNIT);
      set({"bridge_", side, "_lift"}, 15.0 * UNIT);
      set({"bridge_", side, "_ground"}, 0.0);
    end
    set("offset_v", 0.0);
    set("noise_v", 0.0);
    set("tau_s", 0.3e-9);
    set("track_s", 187e-9);
    set("dac_residual", 0.0);
  endtask

  task automatic set_both_sides(input string node, input string branch, input real value);
    set({node, "_p_", branch}, value);
    set({node, "_n_", branch}, value);
  endtask

  // Expected weights from each side's capacitance matrix, taken once the case
  // has set its capacitors. weight_expected is in LSB-segment units, as a
  // conversion sees it (mean of both sides), and segment_step_v is the top-plate
  // step of one LSB-segment unit on one side. The gain table is kept at module
  // level because a local one trips an internal error of this Verilator under --trace.
  real gain [2][12];
  real weight_expected [12];
  real msb_sum_expected;
  real segment_step_v;

  task automatic expect_weights();
    for (int s = 0; s < 2; s++) begin
      real a11, a22, coupling;
      a11 = model.top_total(s);
      a22 = model.bridge_total(s);
      coupling = model.bridge_top[s];
      for (int k = 0; k < 12; k++)
        gain[s][k] = (a22 * model.top_bp[s][k] + coupling * model.bridge_bp[s][k])
                     / (a11 * a22 - coupling * coupling);
    end
    msb_sum_expected = 0.0;
    for (int k = 0; k < 12; k++) begin
      weight_expected[k] = (gain[0][k] / gain[0][0] + gain[1][k] / gain[1][0]) / 2.0;
      if (k >= 6)
        msb_sum_expected += weight_expected[k];
    end
    segment_step_v = VREF * (gain[0][0] + gain[1][0]) / 2.0;
  endtask

  // Differential input at code position x, where code k covers x from k to k + 1
  function automatic real input_at(input real x);
    return VREF * (2.0 * x / 1024.0 - 1.0);
  endfunction

  function automatic real position(input real difference);
    return 512.0 + 512.0 * difference / VREF;
  endfunction

  task automatic apply(input real difference);
    vinp = VCM_IN + difference / 2.0;
    vinn = VCM_IN - difference / 2.0;
  endtask

  // Running the model

  task automatic reset_model();
    @(negedge clk);
    #5 rst_n = 1'b0;
    #10 rst_n = 1'b1;
  endtask

  task automatic frame_start();
    @(negedge clk iff model.sequencer.cycle == 4'd0);
  endtask

  real raw_weight [6];
  real raw_offset;

  task automatic calibrate();
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    wait (model.sequencer.normalising);
    @(negedge clk);
    for (int i = 0; i < 6; i++)
      raw_weight[i] = real'(model.sequencer.weight[i]) / 16.0;
    raw_offset = real'(model.sequencer.offset_measured) / 16.0;
    wait (!cal_busy);
  endtask

  // Back-to-back conversions: each input is applied in cycle 0 of its frame and
  // its code read in cycle 0 of the next
  task automatic convert(input real inputs [$], output real codes [$]);
    codes.delete();
    wait (!cal_busy);
    frame_start();
    apply(inputs[0]);
    for (int n = 0; n < inputs.size(); n++) begin
      if (model.sequencer.frame != CONVERSION)
        $fatal(1, "logic_tb: conversion %0d did not start a conversion frame", n);
      frame_start();
      codes.push_back(real'(data) / 4.0);
      if (n + 1 < inputs.size())
        apply(inputs[n + 1]);
    end
  endtask

  task automatic convert_one(input real difference, output real code);
    real inputs [$], codes [$];
    inputs = '{difference};
    convert(inputs, codes);
    code = codes[0];
  endtask

  // Worst distance of the codes from the middle of their ideal code, x - 1/2
  function automatic real worst_error(input real inputs [$], input real codes [$]);
    real worst;
    worst = 0.0;
    foreach (codes[n])
      if (magnitude(codes[n] - (position(inputs[n]) - 0.5)) > worst)
        worst = magnitude(codes[n] - (position(inputs[n]) - 0.5));
    return worst;
  endfunction

  function automatic void full_sweep(output real inputs [$]);
    inputs.delete();
    for (int n = 0; n <= 200; n++)
      inputs.push_back(input_at(8.0 + n * 1008.0 / 200.0 + 0.37));
  endfunction

  task automatic check_mid_scale();
    real code;
    convert_one(input_at(512.5), code);
    check(magnitude(code - 512.0) <= 0.5, $sformatf("mid-scale reads %0.2f", code));
  endtask

  // Every valid is one cycle wide. The last conversion before a calibration
  // may end on the edge that raises cal_busy, but none ends after it.
  logic valid_before = 1'b0;
  logic busy_before = 1'b0;
  always @(posedge clk) begin
    if (valid && valid_before)
      check(0, "valid high for two cycles");
    if (valid && cal_busy && busy_before)
      check(0, "valid during calibration");
    valid_before <= valid;
    busy_before <= cal_busy;
  end

  int valid_pulses = 0;
  always @(posedge valid)
    valid_pulses++;

  // Calibration searches that end at either end of the lower array
  int search_ends = 0;
  logic [11:0] moving, lower;
  always @(negedge clk) begin
    if (model.sequencer.frame != CONVERSION && model.sequencer.cycle == 4'd15) begin
      moving = model.sequencer.frame == 1 ? model.dac_p : model.dac_n;
      lower = ~(12'hfff << (6 + int'(model.sequencer.cal_index)));
      if ((moving & lower) == 12'd0 || (moving & lower) == lower)
        search_ends++;
    end
  end

  // Cases

  task automatic case_ideal_sweep();
    real inputs [$], codes [$];
    case_name = "ideal_sweep";
    reset_model();
    full_sweep(inputs);
    convert(inputs, codes);
    check(worst_error(inputs, codes) <= 0.5, $sformatf("worst error %0.3f LSB", worst_error(inputs, codes)));
    check_mid_scale();
  endtask

  task automatic case_valid_once();
    real inputs [$], codes [$];
    int pulses, sampled;
    case_name = "valid_once";
    reset_model();
    for (int n = 0; n < 12; n++)
      inputs.push_back(input_at(300.5));
    convert(inputs, codes);

    // A conversion sampled in one frame pulses valid as the next begins
    pulses = valid_pulses;
    sampled = model.conversions_sampled;
    repeat (12)
      frame_start();
    check(valid_pulses - pulses == model.conversions_sampled - sampled,
          $sformatf("%0d valid pulses in %0d conversions", valid_pulses - pulses,
                    model.conversions_sampled - sampled));
    foreach (codes[n])
      check(codes[n] == 300.0, $sformatf("conversion %0d of a steady input reads %0.2f", n, codes[n]));
  endtask

  // Known capacitors on an ideal LSB segment, the same on both sides. Weights
  // are whole LSB-segment units and the offset moves one side by 4.5 units,
  // so every search residue ends half a unit from a decision.
  task automatic case_known_weights(input real sign);
    real units [6];
    real offset_units;
    units = '{33.0, 31.0, 65.0, 127.0, 257.0, 513.0};
    case_name = sign > 0 ? "known_weights_plus" : "known_weights_minus";
    for (int i = 0; i < 6; i++)
      set_both_sides("top", $sformatf("bp%0d", 6 + i), units[i] / 32.0 * UNIT);
    expect_weights();
    offset_units = sign * 4.5;
    set("offset_v", offset_units * segment_step_v);
    reset_model();
    calibrate();
    for (int i = 0; i < 6; i++)
      check(magnitude(raw_weight[i] - weight_expected[6 + i]) <= 1.0 / 16.0,
            $sformatf("weight%0d %0.4f against %0.4f", 6 + i, raw_weight[i], weight_expected[6 + i]));
    check(magnitude(raw_offset - offset_units) <= 1.0 / 16.0,
          $sformatf("offset %0.4f against %0.4f units", raw_offset, offset_units));
    check_mid_scale();
  endtask

  // Mid-scale and the clamp after calibrating out an offset of either sign
  task automatic case_offset(input real offset_v);
    real inputs [$], codes [$];
    case_name = offset_v > 0 ? "offset_plus" : "offset_minus";
    set("offset_v", offset_v);
    reset_model();
    calibrate();
    check_mid_scale();
    inputs = '{-2.0 * VREF, -1.1 * VREF, input_at(0.2), input_at(1023.9), 1.1 * VREF, 2.0 * VREF};
    convert(inputs, codes);
    check(codes[0] == 0.0 && codes[1] == 0.0, $sformatf("below range reads %0.2f and %0.2f", codes[0], codes[1]));
    check(codes[2] < 4.0, $sformatf("code 0.2 reads %0.2f", codes[2]));
    check(codes[3] > 1019.0, $sformatf("code 1023.9 reads %0.2f", codes[3]));
    check(codes[4] == 1023.75 && codes[5] == 1023.75, $sformatf("above range reads %0.2f and %0.2f", codes[4], codes[5]));
  endtask

  task automatic case_overrange();
    real inputs [$], codes [$];
    case_name = "overrange";
    reset_model();
    inputs = '{-2.0 * VREF, -1.01 * VREF, input_at(0.5), input_at(1023.5), 1.01 * VREF, 2.0 * VREF};
    convert(inputs, codes);
    check(codes[0] == 0.0 && codes[1] == 0.0 && codes[2] == 0.0,
          $sformatf("low end reads %0.2f, %0.2f, %0.2f", codes[0], codes[1], codes[2]));
    check(codes[3] == 1023.0, $sformatf("code 1023.5 reads %0.2f", codes[3]));
    check(codes[4] == 1023.75 && codes[5] == 1023.75, $sformatf("above range reads %0.2f and %0.2f", codes[4], codes[5]));
  endtask

  // A bridge-node parasitic of three units (LSB steps of 64/67), unequal MSB
  // capacitors and an offset. Calibration runs with comparator noise, which
  // dithers the searches, and the sweep after it without.
  task automatic case_bridge_gain(input real offset_v);
    real inputs [$], codes [$], scale, uncalibrated;
    case_name = offset_v > 0 ? "bridge_gain_plus" : "bridge_gain_minus";
    set_both_sides("bridge", "ground", 3.0 * UNIT);
    set("top_p_bp11", 16.0 * 1.003 * UNIT);
    set("top_n_bp11", 16.0 * 0.9985 * UNIT);
    set("top_p_bp10", 8.0 * 0.998 * UNIT);
    set("top_n_bp9", 4.0 * 1.004 * UNIT);
    set("top_p_bp7", 1.01 * UNIT);
    set("top_n_bp6", 0.99 * UNIT);
    set("offset_v", offset_v);
    reset_model();
    full_sweep(inputs);
    convert(inputs, codes);
    uncalibrated = worst_error(inputs, codes);
    check(uncalibrated > 2.0, $sformatf("uncalibrated worst error only %0.3f LSB", uncalibrated));

    set("noise_v", NOISE_V);
    set("temp_k", 300.0);
    calibrate();
    set("noise_v", 0.0);
    set("temp_k", 0.0);
    expect_weights();
    scale = 1024.0 / msb_sum_expected;
    for (int i = 0; i < 6; i++)
      check(magnitude(real'(model.sequencer.weight[i]) / 16.0 - weight_expected[6 + i] * scale) <= 0.25,
            $sformatf("normalised weight%0d %0.4f against %0.4f", 6 + i,
                      real'(model.sequencer.weight[i]) / 16.0, weight_expected[6 + i] * scale));
    check(magnitude(real'(model.sequencer.lsb_unit) / 256.0 - 16.0 * scale) <= 0.1,
          $sformatf("normalised 16-unit LSB weight %0.4f against %0.4f",
                    real'(model.sequencer.lsb_unit) / 256.0, 16.0 * scale));
    check(magnitude(real'(model.sequencer.code_offset) / 16.0
                    - (offset_v / (2.0 * segment_step_v) - 23.0) * scale) <= 0.25,
          $sformatf("normalised offset %0.4f against %0.4f", real'(model.sequencer.code_offset) / 16.0,
                    (offset_v / (2.0 * segment_step_v) - 23.0) * scale));
    convert(inputs, codes);
    check(worst_error(inputs, codes) <= 0.85,
          $sformatf("calibrated worst error %0.3f LSB", worst_error(inputs, codes)));
    check_mid_scale();
  endtask

  // A fine ramp across the 16-unit transition at code 512, one MSB unit wide.
  // The DAC residual puts the first decisions up to half an LSB off, which the
  // LSB redundancy must absorb. The LSB segment's own trials have no redundancy,
  // so the residual is kept small enough for them to stay within 1/16 LSB.

  task automatic case_msb_ramp();
    real inputs [$], codes [$];
    int steps_back;
    case_name = "msb_ramp";
    set("dac_residual", 1e-3);
    reset_model();
    for (int k = 0; k < 256; k++)
      inputs.push_back(input_at(496.0 + 1.0 / 16.0 + k / 8.0));
    convert(inputs, codes);
    steps_back = 0;
    for (int n = 1; n < codes.size(); n++)
      if (codes[n] < codes[n - 1])
        steps_back++;
    check(steps_back == 0, $sformatf("%0d steps back", steps_back));
    check(worst_error(inputs, codes) <= 0.5, $sformatf("worst error %0.3f LSB", worst_error(inputs, codes)));
  endtask

  // rst_n at each cycle of a conversion frame and of a calibration frame
  task automatic case_reset_each_cycle(input bit in_calibration);
    real code;
    int rises;
    case_name = in_calibration ? "reset_in_calibration" : "reset_in_conversion";
    set("offset_v", 0.3e-3);
    apply(input_at(700.5));
    for (int c = 0; c < 16; c++) begin
      reset_model();
      if (in_calibration) begin
        @(negedge clk) cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
        @(negedge clk iff model.sequencer.frame != CONVERSION && model.sequencer.cycle == 4'(c));
      end else begin
        frame_start();
        @(negedge clk iff model.sequencer.cycle == 4'(c));
      end
      #5 rst_n = 1'b0;
      #10 rst_n = 1'b1;
      check(!cal_busy, $sformatf("cal_busy still high after reset in cycle %0d", c));

      // The first frame after rst_n is unmarked, so valid comes at the end of the second
      rises = 0;
      while (!valid && rises < 33) begin
        @(posedge clk);
        #1 rises++;
      end
      @(negedge clk);
      code = real'(data) / 4.0;
      check(rises == 32, $sformatf("first valid %0d rises after reset in cycle %0d", rises, c));
      check(code == 700.0, $sformatf("first code after reset in cycle %0d reads %0.2f", c, code));
    end
  endtask

  // cal_start at each cycle of a conversion frame
  task automatic case_cal_start_each_cycle();
    real code;
    case_name = "cal_start_each_cycle";
    set("offset_v", 0.3e-3);
    for (int c = 0; c < 16; c++) begin
      reset_model();
      apply(input_at(700.5));
      frame_start();
      @(negedge clk iff model.sequencer.cycle == 4'(c));
      cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      check(cal_busy, $sformatf("cal_start in cycle %0d did not start a calibration", c));
      wait (!cal_busy);
      @(posedge valid);
      @(negedge clk) code = real'(data) / 4.0;
      check(magnitude(code - 700.0) <= 0.5,
            $sformatf("first code after calibration started in cycle %0d reads %0.2f", c, code));
    end
  endtask

  // Offset at plus or minus 3.5 sigma with four units on each bridge node: no
  // search may end at either end of its lower array. Sigma is the offset bench's
  // 3.28 mV at the comparator input (30 samples, tt). The plan's budget of 4 mV
  // runs too, as a listed miss, because the lower array has no room for it.
  localparam real OFFSET_SIGMA_V = 3.28e-3;
  localparam real OFFSET_BUDGET_V = 4.0e-3;

  task automatic case_calibration_range(input real sign, input real sigma, input bit miss);
    int ends;
    string polarity;
    polarity = sign > 0 ? "plus" : "minus";
    case_name = $sformatf("calibration_range_%s_%0.2fmV", polarity, sigma * 1e3);
    listed_miss = miss;
    set_both_sides("bridge", "ground", 4.0 * UNIT);
    set("offset_v", sign * 3.5 * sigma);
    set("noise_v", NOISE_V);
    set("temp_k", 300.0);
    reset_model();
    ends = search_ends;
    calibrate();
    set("noise_v", 0.0);
    set("temp_k", 0.0);
    expect_weights();
    check(search_ends == ends,
          $sformatf("%0d searches ended at an end of the lower array (1r %0.2f units, offset %0.2f units, array 47 units)",
                    search_ends - ends, weight_expected[6], sign * 3.5 * sigma / segment_step_v));
    check_mid_scale();
    listed_miss = 1'b0;
  endtask

  // Representative activity for the power estimate: calibration, then a
  // full-scale sine near Nyquist, with the sequencer alone in the VCD
  task automatic activity();
    real inputs [$], codes [$];
    case_name = "activity";
    set_both_sides("bridge", "ground", 1.4 * UNIT);
    set("offset_v", 2.9e-3);
    set("noise_v", NOISE_V);
    set("temp_k", 300.0);
    reset_model();
    for (int n = 0; n < 256; n++)
      inputs.push_back(VREF * $sin(2.0 * 3.14159265358979 * 1021.0 * n / 2048.0));
    calibrate();
    convert(inputs, codes);
  endtask

  // Each case starts from the ideal array, set in one place. With +vcd=FILE
  // only the activity run is made, with the sequencer alone in the VCD.
  localparam int CASES = 17;
  localparam int ACTIVITY = CASES;

  task automatic run_case(input int index);
    case (index)
      0:  case_ideal_sweep();
      1:  case_valid_once();
      2:  case_known_weights(1.0);
      3:  case_known_weights(-1.0);
      4:  case_offset(10e-3);
      5:  case_offset(-10e-3);
      6:  case_overrange();
      7:  case_bridge_gain(6e-3);
      8:  case_bridge_gain(-6e-3);
      9:  case_msb_ramp();
      10: case_reset_each_cycle(0);
      11: case_reset_each_cycle(1);
      12: case_cal_start_each_cycle();
      13: case_calibration_range(1.0, OFFSET_SIGMA_V, 1'b0);
      14: case_calibration_range(-1.0, OFFSET_SIGMA_V, 1'b0);
      15: case_calibration_range(1.0, OFFSET_BUDGET_V, 1'b1);
      16: case_calibration_range(-1.0, OFFSET_BUDGET_V, 1'b1);
      default: activity();
    endcase
  endtask

  initial begin
    string vcd_path;
    int first, last;
    first = 0;
    last = CASES - 1;
    #1;
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(0, model.sequencer);
      first = ACTIVITY;
      last = ACTIVITY;
    end

    for (int index = first; index <= last; index++) begin
      ideal_array();
      run_case(index);
    end

    if (first == ACTIVITY) begin
      $display("activity written to %s", vcd_path);
    end else begin
      $display("checks run: %0d", checks);
      $display("listed misses: %0d", misses);
      $display("failures = %0d", failures);
    end
    $finish;
  end

endmodule
