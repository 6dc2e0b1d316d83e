// Model runner: optional calibration, then one conversion per input line

`timescale 1ns/1ps

module hogbit_run #(
  parameter int CAL_FIRST = 0,
  parameter int CAL_PAIRS_LOG2 = 4
);

  localparam int STDERR = 32'h8000_0002;
  localparam real CLOCK_PERIOD = 62.5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_start = 1'b0;
  real vinp = 0.0;
  real vinn = 0.0;
  logic [11:0] data;
  logic valid, cal_busy;

  hogbit_model #(.CAL_FIRST(CAL_FIRST), .CAL_PAIRS_LOG2(CAL_PAIRS_LOG2)) model (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  task automatic stop(input string message);
    $fdisplay(STDERR, "hogbit_run: %s", message);
    $fatal(1, "hogbit_run stopped");
  endtask

  // Text fields

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Whitespace-separated fields of a line, with any '#' comment dropped
  function automatic int split(input string line, output string fields [$]);
    string field;
    field = "";
    fields.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#")
        break;
      if (is_space(line[i])) begin
        if (field.len() > 0)
          fields.push_back(field);
        field = "";
      end else begin
        field = {field, string'(line[i])};
      end
    end
    if (field.len() > 0)
      fields.push_back(field);
    return fields.size();
  endfunction

  // A decimal number in plain or exponent form whose value is finite
  function automatic bit parse_number(input string text, output real value);
    int i, digits;
    logic [63:0] bits;
    i = 0;
    digits = 0;
    value = 0.0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      int exponent_digits;
      exponent_digits = 0;
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 0;
    end
    if (i != text.len())
      return 0;
    value = text.atoreal();
    bits = $realtobits(value);
    return bits[62:52] != 11'h7ff;
  endfunction

  // Parameter file
  task automatic read_parameters(input string path);
    int file, line_number;
    string line, fields [$], seen [$];
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      stop({"cannot read parameter file ", path});
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (split(line, fields) == 0)
        continue;
      if (fields.size() != 2)
        stop($sformatf("%s:%0d: expected a name and a value", path, line_number));
      if (!parse_number(fields[1], value))
        stop($sformatf("%s:%0d: %s is not a finite number", path, line_number, fields[1]));
      foreach (seen[i])
        if (seen[i] == fields[0])
          stop($sformatf("%s:%0d: %s is given twice", path, line_number, fields[0]));
      if (!model.set_parameter(fields[0], value))
        stop($sformatf("%s:%0d: unknown parameter %s", path, line_number, fields[0]));
      seen.push_back(fields[0]);
    end
    $fclose(file);
    if (model.missing_parameter() != "")
      stop({path, ": parameter ", model.missing_parameter(), " is missing"});
  endtask

  // Input file: one differential input in volts per conversion
  task automatic read_inputs(input string path, output real inputs [$]);
    int file, line_number;
    string line, fields [$];
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      stop({"cannot read input file ", path});
    line_number = 0;
    inputs.delete();
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (split(line, fields) == 0)
        continue;
      if (fields.size() != 1 || !parse_number(fields[0], value))
        stop($sformatf("%s:%0d: expected one finite number", path, line_number));
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0)
      stop({path, " holds no inputs"});
  endtask

  task automatic apply(input real difference);
    vinp = model.vcm_in + difference / 2.0;
    vinn = model.vcm_in - difference / 2.0;
  endtask

  // Raw MSB weights and offset, caught before the normaliser overwrites them
  real raw_weight [6];
  real raw_offset;

  task automatic catch_raw_weights();
    for (int i = 0; i < 6; i++)
      raw_weight[i] = real'(model.sequencer.weight[i]) / 16.0;
    raw_offset = real'(model.sequencer.offset_measured) / 16.0;
  endtask

  task automatic write_weights(input string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0)
      stop({"cannot write weights file ", path});
    for (int i = 0; i < 6; i++)
      $fdisplay(file, "weight%0d %0.4f", 6 + i, raw_weight[i]);
    $fdisplay(file, "offset %0.4f", raw_offset);
    $fclose(file);
  endtask

  // A run that stalls stops after this many clock cycles
  longint cycles = 0;
  longint cycle_limit = 1000;
  always @(posedge clk) begin
    cycles++;
    if (cycles > cycle_limit)
      stop($sformatf("no progress after %0d clock cycles", cycles));
  end

  initial begin
    string params_path, input_path, codes_path, weights_path, residues_path, seed_text;
    int calibrate, codes_file, residues_file;
    longint unsigned seed;
    real inputs [$];

    if (!$value$plusargs("params=%s", params_path))
      stop("+params=FILE is required");
    if (!$value$plusargs("input=%s", input_path))
      stop("+input=FILE is required");
    if (!$value$plusargs("codes=%s", codes_path))
      stop("+codes=FILE is required");
    if (!$value$plusargs("calibrate=%d", calibrate) || (calibrate != 0 && calibrate != 1))
      stop("+calibrate=0 or +calibrate=1 is required");
    if (!$value$plusargs("seed=%s", seed_text))
      stop("+seed=N is required");
    if (seed_text.len() == 0 || seed_text.len() > 19)
      stop({"+seed=", seed_text, " is not a whole number below 1e19"});
    seed = 0;
    foreach (seed_text[i]) begin
      if (!is_digit(seed_text[i]))
        stop({"+seed=", seed_text, " is not a whole number"});
      seed = seed * 10 + longint'(seed_text[i] - "0");
    end
    if (!$value$plusargs("weights=%s", weights_path))
      weights_path = "";
    if (!$value$plusargs("residues=%s", residues_path))
      residues_path = "";

    // Parameters after time zero, once the model has marked every one unset
    #1;
    read_parameters(params_path);
    read_inputs(input_path, inputs);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      stop({"cannot write codes file ", codes_path});
    residues_file = 0;
    if (residues_path != "") begin
      residues_file = $fopen(residues_path, "w");
      if (residues_file == 0)
        stop({"cannot write residues file ", residues_path});
    end
    model.set_seed(seed);
    apply(0.0);
    cycle_limit = 16 * (inputs.size() + 4) + (calibrate ? 16 * 16 * 256 : 0);

    rst_n = 1'b0;
    #10 rst_n = 1'b1;

    if (calibrate) begin
      @(negedge clk) cal_start = 1'b1;
      @(negedge clk) cal_start = 1'b0;
      wait (model.sequencer.normalising);
      @(negedge clk) catch_raw_weights();
      wait (!cal_busy);
    end else begin
      catch_raw_weights();
    end
    if (weights_path != "")
      write_weights(weights_path);

    // Each valid ends one conversion and starts the frame that samples the next input
    @(posedge valid);
    @(negedge clk) apply(inputs[0]);
    for (int n = 0; n < inputs.size(); n++) begin
      @(posedge valid);
      @(negedge clk) $fdisplay(codes_file, "%0d", data);
      // The last latch fired at fall 15, and no latch fires at fall 0
      if (residues_file != 0)
        $fdisplay(residues_file, "%0.9e %0d", model.residue_v, model.decision);
      if (n + 1 < inputs.size())
        apply(inputs[n + 1]);
    end
    $fclose(codes_file);
    if (residues_file != 0)
      $fclose(residues_file);
    $finish;
  end

endmodule
