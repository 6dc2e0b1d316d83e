// Sequencer stimulus for the power estimate: reset, one calibration, then conversions of a sine

`timescale 1ns/1ps

module activity_tb;

  localparam real PERIOD = 62.5;
  localparam int CONVERSIONS = 128;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic comp = 1'b0;
  logic reset_top, convert, drive_en, comp_en, lift, valid, cal_busy;
  logic [11:0] dac_p, dac_n, data;

  hogbit_sequencer sequencer (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Ideal array in LSB, bits 0 to 5 in the LSB segment, with a few fixed MSB errors
  real weight [12] = '{1.0, 2.0, 4.0, 8.0, 16.0, 16.0, 32.2, 31.9, 64.3, 127.6, 256.9, 511.2};
  real held_p [12];
  real held_n [12];
  real input_p = 0.5;
  real input_n = 0.5;

  // Top plate difference, in LSB, since the plates opened
  function automatic real difference();
    real charge;
    charge = 0.0;
    foreach (weight[i])
      charge += weight[i] * (real'(dac_p[i]) - held_p[i] - real'(dac_n[i]) + held_n[i]);
    return charge;
  endfunction

  // Bottom plates as the top plates open
  always @(negedge reset_top) begin
    foreach (weight[i]) begin
      held_p[i] = (convert && i >= 6) ? input_p : real'(dac_p[i]);
      held_n[i] = (convert && i >= 6) ? input_n : real'(dac_n[i]);
    end
  end

  // Comparator with 1.3 LSB of offset and about 0.3 LSB of noise
  int unsigned seed = 7;
  always @(negedge clk) begin
    real noise;
    if (comp_en) begin
      noise = ($dist_uniform(seed, -1000, 1000) / 1000.0) * 0.5;
      comp <= difference() + 1.3 + noise > 0.0;
    end
  end

  string vcd;
  real level;
  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "activity_tb: +vcd=PATH is required");
    $dumpfile(vcd);
    $dumpvars(0, sequencer);

    #100 rst_n = 1'b1;
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    wait (cal_busy);
    wait (!cal_busy);

    for (int n = 0; n < CONVERSIONS; n++) begin
      level = 0.5 + 0.45 * $sin(2.0 * 3.14159265 * 13.0 * n / CONVERSIONS);
      input_p = level;
      input_n = 1.0 - level;
      @(posedge valid);
      $display("conversion %0d input %0.2f code %0.2f", n, 1024.0 * level, data / 4.0);
    end
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "activity_tb: no end within 2 ms");
  end

endmodule
