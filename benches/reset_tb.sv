// Unknown output bits of the sequencer after reset, in four-state Icarus

`timescale 1ns/1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_start = 1'b0;
  logic comp = 1'b0;
  logic reset_top, convert, drive_en, comp_en, lift, valid, cal_busy;
  logic [11:0] dac_p, dac_n, data;

  hogbit_sequencer sequencer (.*);

  always #31.25 clk = ~clk;

  // Every output bit that has been x or z since reset was asserted
  logic [42:0] outputs;
  logic [42:0] unknown = '0;
  assign outputs = {reset_top, convert, drive_en, comp_en, lift, valid, cal_busy, dac_p, dac_n, data};

  task automatic sample();
    for (int i = 0; i < 43; i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
  endtask

  function automatic int count(input logic [42:0] bits);
    int total;
    total = 0;
    for (int i = 0; i < 43; i++)
      total += bits[i];
    return total;
  endfunction

  // Decisions follow a fixed pattern, so comp is never unknown itself
  always @(negedge clk)
    comp <= ~comp;

  initial begin
    #5 rst_n = 1'b0;
    #1 sample();
    #10 rst_n = 1'b1;

    // Three conversion frames, the first unmarked, then into calibration for three frames
    repeat (48) @(negedge clk) sample();
    cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    repeat (64) @(negedge clk) sample();

    $display("unknown output bits after reset: %0d", count(unknown));
    $finish;
  end

endmodule
