// Sequencer against an ideal charge-redistribution array
//
// The array is two sides of weights in LSB-segment units. The comparator is
// exact, with a fixed offset, and no noise. Plusargs choose the case:
//   +gain=G      LSB-segment weights scaled by G (bridge-node parasitic)
//   +offset=O    comparator offset in single-side LSB units, top_p side high
//   +mismatch    fixed errors on the MSB capacitors of both sides
//   +noise=S     comparator noise while calibrating, S LSB rms
//   +calibrate   run the foreground calibration before converting
// It prints one line a case: name, worst error in LSB, code at mid-scale.

`timescale 1ns/1ps

module sequencer_tb;

  logic clk = 0;
  logic rst_n = 1;
  logic cal_start = 0;
  logic comp = 0;
  logic reset_top, convert, drive_en, comp_en, lift, valid, cal_busy;
  logic [11:0] dac_p, dac_n, data;

  hogbit_sequencer dut (.*);

  localparam real VREF = 1.5;
  real weight_p [12];
  real weight_n [12];
  real held_p [12];
  real held_n [12];
  real offset;
  real noise;
  real input_p, input_n;
  int  conversions;

  always #31.25 clk = ~clk;

  function automatic real side_charge(input logic [11:0] code, input real weight [12], input real held [12]);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 12; i++)
      sum += weight[i] * ((code[i] ? VREF : 0.0) - held[i]);
    return sum;
  endfunction

  // Bottom-plate voltages held when the top plates are released
  always @(negedge reset_top) begin
    for (int i = 0; i < 12; i++) begin
      if (i >= 6 && convert) begin
        held_p[i] = input_p;
        held_n[i] = input_n;
      end else begin
        held_p[i] = dac_p[i] ? VREF : 0.0;
        held_n[i] = dac_n[i] ? VREF : 0.0;
      end
    end
  end

  // Twelve uniform draws make a unit normal draw closely enough here
  function automatic real gaussian();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 12; i++)
      sum += $urandom_range(0, 65535) / 65536.0;
    return sum - 6.0;
  endfunction

  always @(negedge clk) begin
    real sample_noise;
    sample_noise = cal_busy ? noise * gaussian() : 0.0;
    if (comp_en)
      comp <= side_charge(dac_p, weight_p, held_p) - side_charge(dac_n, weight_n, held_n)
              + (offset + sample_noise) * VREF > 0.0;
  end

  task automatic apply(input real code);
    real differential;
    differential = VREF * (2.0 * code / 1024.0 - 1.0);
    input_p = 0.75 + differential / 2.0;
    input_n = 0.75 - differential / 2.0;
  endtask

  // Convert a spread of inputs; each code is compared with the input less
  // half a step, since a search code is the floor of its residue
  task automatic sweep(input string name, input real step);
    real worst, error, code, mid_code;
    worst = 0.0;
    for (int n = 0; n <= 200; n++) begin
      real x;
      x = 8.0 + n * 1008.0 / 200.0 + 0.37;
      apply(x);
      @(posedge valid);
      @(posedge valid);
      code = data / 4.0;
      error = code - (x - step / 2.0);
      if (error < 0)
        error = -error;
      if (error > worst)
        worst = error;
    end
    apply(512.0 + step / 2.0);
    @(posedge valid);
    @(posedge valid);
    mid_code = data / 4.0;
    $display("case %s worst_error %0.4f mid_code %0.4f", name, worst, mid_code);
  endtask

  real gain;
  initial begin
    for (int i = 0; i < 12; i++) begin
      real nominal;
      nominal = (i >= 7) ? 32.0 * (1 << (i - 7)) : (i == 6) ? 32.0 : (i >= 4) ? 16.0 : real'(1 << i);
      weight_p[i] = nominal;
      weight_n[i] = nominal;
    end
    if (!$value$plusargs("gain=%f", gain))
      gain = 1.0;
    if (!$value$plusargs("offset=%f", offset))
      offset = 0.0;
    if (!$value$plusargs("noise=%f", noise))
      noise = 0.0;
    for (int i = 0; i < 6; i++) begin
      weight_p[i] *= gain;
      weight_n[i] *= gain;
    end
    if ($test$plusargs("mismatch")) begin
      weight_p[11] *= 1.003;
      weight_n[11] *= 0.9985;
      weight_p[10] *= 0.998;
      weight_n[9]  *= 1.004;
      weight_p[7]  *= 1.01;
      weight_n[6]  *= 0.99;
    end
    apply(512.0);

    #5 rst_n = 0;
    #20 rst_n = 1;

    if ($test$plusargs("calibrate")) begin
      @(posedge clk);
      cal_start = 1;
      @(posedge clk);
      cal_start = 0;
      wait (cal_busy);
      wait (!cal_busy);
      $display("weights %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f offset %0.4f",
               dut.weight[5] / 16.0, dut.weight[4] / 16.0, dut.weight[3] / 16.0,
               dut.weight[2] / 16.0, dut.weight[1] / 16.0, dut.weight[0] / 16.0,
               dut.code_offset / 16.0);
    end

    // Output step after calibration: the LSB weight over 16 units
    sweep("result", $test$plusargs("calibrate") ? real'(dut.lsb_unit) / 4096.0 : 1.0);
    $finish;
  end

  // A calibration takes 192 us; nothing here needs 5 ms
  initial begin
    #5ms;
    $display("timeout");
    $fatal(1, "sequencer_tb ran past its time limit");
  end

  // Every conversion ends in exactly one valid pulse
  int frames;
  always @(posedge clk)
    if (dut.cycle == 4'd15 && dut.frame == 2'd0 && !cal_busy)
      frames++;
  always @(posedge valid)
    conversions++;
  final $display("valid %0d frames %0d", conversions, frames);

endmodule
