// Hogbit SAR sequencer with foreground weight calibration.
//
// Every 16-cycle frame is a conversion or a calibration frame. A conversion
// tracks in cycles 0 to 2, resolves 12 decisions in cycles 4 to 15 and puts
// out its code, decision 12 included, at the next frame's rise 0. valid stays
// low for the first frame after rst_n, whose sampling switches may start with
// empty boost capacitors. Calibration measures the six MSB-segment weights
// from 1r upward, each from averaged up/down pairs against the already
// measured lower array, then rescales all weights and the offset so that the
// six MSB weights span 1024 codes.

module hogbit_sequencer #(
  parameter int CAL_FIRST = 0,        // first weight measured: 0 is 1r, 5 is 16
  parameter int CAL_PAIRS_LOG2 = 4    // log2 of the up/down pairs per weight
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        comp,           // 1 when top_p is above top_n
  output logic        reset_top,
  output logic        convert,
  output logic        drive_en,
  output logic        comp_en,
  output logic        lift,
  output logic [11:0] dac_p,
  output logic [11:0] dac_n,
  output logic [11:0] data,           // ten integer and two fractional bits
  output logic        valid,
  output logic        cal_busy
);

  // Weights carry four fractional bits. While tracking, the LSB segment sits
  // at 23 units on P and 24 on N, which keeps both bridge nodes between 0 and
  // 1 V for any later code. During the MSB decisions it parks at 8 units, so
  // the MSB residue lands mid-range in the LSB segment and its redundancy
  // covers errors of either sign.
  localparam int FRAC = 4;
  localparam logic [5:0] LSB_RESET = 6'b100111;
  localparam logic [5:0] LSB_PARK  = 6'b001000;
  localparam logic [5:0] LSB_FIRST = 6'b100000;
  localparam int RESET_CODE = 23;
  localparam int PAIRS = 1 << CAL_PAIRS_LOG2;

  typedef enum logic [1:0] {CONVERSION, CAL_UP, CAL_DOWN} frame_t;

  logic [3:0]  cycle;
  frame_t      frame;
  logic [2:0]  cal_index;
  logic [CAL_PAIRS_LOG2:0] pair;
  logic        cal_request;
  logic        normalising;
  logic        normalise_done;

  logic        primed;
  logic [11:0] code;
  logic [15:0] found;
  logic signed [17:0] accumulator;

  logic [15:0] weight [6];
  logic [13:0] lsb_unit;              // 16-unit LSB weight, eight fractional bits
  logic signed [17:0] code_offset;
  logic [19:0] sum_up;
  logic [19:0] sum_down;
  logic signed [16:0] offset_measured;

  // Cycle decode
  logic frame_end;
  logic release_edge;
  logic first_trial_edge;
  logic decision_edge;
  logic [3:0] trial;
  assign frame_end        = cycle == 4'd15;
  assign release_edge     = cycle == 4'd2;
  assign first_trial_edge = cycle == 4'd3;
  assign decision_edge    = cycle >= 4'd4;
  assign trial            = cycle - 4'd4;

  logic [3:0] cal_bit;
  logic [3:0] trial_bit;
  logic       search_active;
  logic       keep;
  assign cal_bit       = 4'(6 + cal_index);
  assign trial_bit     = (frame == CONVERSION) ? 4'(11 - trial) : 4'(cal_bit - 4'd1 - trial);
  assign search_active = decision_edge && ((frame == CONVERSION) || (trial < cal_bit));
  assign keep          = (frame == CAL_UP) ? comp : !comp;

  // Weight of one capacitor: raw during calibration, rescaled in conversion
  function automatic logic [15:0] bit_weight(input logic [3:0] bit_index, input logic raw);
    if (bit_index >= 4'd6)
      return weight[3'(bit_index - 4'd6)];
    if (raw)
      return (bit_index >= 4'd4) ? 16'(16 << FRAC) : 16'(16'd1 << (5'(bit_index) + 5'(FRAC)));
    return (bit_index >= 4'd4) ? 16'(lsb_unit >> 4) : 16'(lsb_unit >> (4'd8 - bit_index));
  endfunction

  function automatic logic [11:0] cal_start_code(input logic [3:0] k);
    return (12'd1 << k) - 12'd1;
  endfunction

  function automatic logic [11:0] clamp_code(input logic signed [17:0] sum);
    logic signed [17:0] quarters;
    quarters = (sum + 18'sd2) >>> 2;
    if (quarters < 0)
      return 12'd0;
    if (quarters > 18'sd4095)
      return 12'd4095;
    return quarters[11:0];
  endfunction

  // Next frame
  frame_t     next_frame;
  logic [2:0] next_index;
  logic       pair_done;
  logic       weight_done;
  assign pair_done   = (frame == CAL_DOWN) && (pair == (CAL_PAIRS_LOG2 + 1)'(PAIRS - 1));
  assign weight_done = pair_done && (cal_index == 3'd5);
  always_comb begin
    next_frame = CONVERSION;
    next_index = cal_index;
    if (frame == CAL_UP) begin
      next_frame = CAL_DOWN;
    end else if (frame == CAL_DOWN) begin
      if (!weight_done)
        next_frame = CAL_UP;
      if (pair_done && !weight_done)
        next_index = cal_index + 3'd1;
    end else if (cal_request) begin
      next_frame = CAL_UP;
      next_index = 3'(CAL_FIRST);
    end
  end

  // Frame sequencing and control lines
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= 4'd0;
      frame       <= CONVERSION;
      cal_index   <= 3'(CAL_FIRST);
      pair        <= '0;
      cal_request <= 1'b0;
      normalising <= 1'b0;
      cal_busy    <= 1'b0;
      reset_top   <= 1'b1;
      convert     <= 1'b1;
      drive_en    <= 1'b0;
      comp_en     <= 1'b0;
      lift        <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;

      if (cal_start && !cal_busy) begin
        cal_request <= 1'b1;
        cal_busy    <= 1'b1;
      end
      if (normalise_done) begin
        normalising <= 1'b0;
        cal_busy    <= 1'b0;
      end

      if (release_edge)
        reset_top <= 1'b0;

      if (first_trial_edge) begin
        convert  <= 1'b0;
        drive_en <= 1'b1;
        comp_en  <= 1'b1;
        lift     <= frame != CONVERSION;
      end

      if (frame_end) begin
        frame     <= next_frame;
        cal_index <= next_index;
        reset_top <= 1'b1;
        comp_en   <= 1'b0;
        lift      <= 1'b0;
        convert   <= next_frame == CONVERSION;
        drive_en  <= next_frame != CONVERSION;
        if (frame == CAL_DOWN)
          pair <= pair_done ? '0 : pair + 1'b1;
        if (frame == CONVERSION && cal_request) begin
          cal_request <= 1'b0;
          pair        <= '0;
        end
        if (weight_done) begin
          normalising <= 1'b1;
        end
      end
    end
  end

  // Search: trial codes, decisions, code accumulation
  logic [11:0] next_code;
  always_comb begin
    next_code = code;
    if (first_trial_edge) begin
      if (frame == CONVERSION) begin
        next_code = {6'b100000, LSB_PARK};
      end else begin
        next_code = cal_start_code(cal_bit) | (12'd1 << cal_bit);
        next_code[cal_bit - 4'd1] = 1'b0;
      end
    end else if (search_active) begin
      if (frame == CONVERSION) begin
        next_code[trial_bit] = keep;
        if (trial == 4'd5)
          next_code[5:0] = LSB_FIRST;
        else if (trial < 4'd11)
          next_code[trial_bit - 4'd1] = 1'b1;
      end else begin
        next_code[trial_bit] = !keep;
        if (trial + 4'd1 < cal_bit)
          next_code[trial_bit - 4'd1] = 1'b0;
      end
    end
  end

  logic [15:0] decision_weight;
  assign decision_weight = bit_weight(trial_bit, frame != CONVERSION);

  // The boost capacitors charge only while sample is low, which rst_n never
  // allows, so the first frame after it tracks with whatever charge they kept
  // (none after power-up). Its code goes to data, unmarked; the capacitors
  // charge over its 13 hold cycles, as in every frame.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      primed <= 1'b0;
    else if (frame_end)
      primed <= 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= {6'd0, LSB_RESET};
      dac_p       <= {6'd0, LSB_RESET};
      dac_n       <= {6'h3f, ~LSB_RESET};
      found       <= '0;
      accumulator <= '0;
      data        <= '0;
      valid       <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (frame_end) begin
        if (frame == CONVERSION) begin
          data  <= clamp_code(accumulator + (keep ? 18'(decision_weight) : 18'sd0));
          valid <= primed && !cal_busy;
        end
        if (next_frame == CONVERSION) begin
          code  <= {6'd0, LSB_RESET};
          dac_p <= {6'd0, LSB_RESET};
          dac_n <= {6'h3f, ~LSB_RESET};
        end else begin
          code  <= cal_start_code(4'(6 + next_index));
          dac_p <= cal_start_code(4'(6 + next_index));
          dac_n <= cal_start_code(4'(6 + next_index));
        end
      end else begin
        if (first_trial_edge) begin
          found       <= '0;
          accumulator <= code_offset;
        end else if (search_active && keep) begin
          if (frame == CONVERSION)
            accumulator <= accumulator + 18'(decision_weight);
          else
            found <= found + decision_weight;
        end

        code <= next_code;
        if (frame == CONVERSION) begin
          dac_p <= next_code;
          dac_n <= ~next_code;
        end else if (frame == CAL_UP) begin
          dac_p <= next_code;
        end else begin
          dac_n <= next_code;
        end
      end
    end
  end

  // Averaged weight: W = (c_up + c_down)/2 + 1/2, since each search code is
  // the floor of its residue; the offset is (c_up - c_down)/2 of the first pair set
  logic [21:0] pair_total;
  logic signed [22:0] pair_difference;
  assign pair_total      = 22'(sum_up) + 22'(sum_down) + 22'(found) + 22'(1 << (CAL_PAIRS_LOG2 + FRAC));
  assign pair_difference = 23'(sum_up) - 23'(sum_down) - 23'(found);

  // Normaliser: one restoring divider rescales six weights, the LSB unit and the offset
  logic [3:0]  norm_step;
  logic        divide_busy;
  logic [29:0] dividend;
  logic [15:0] divisor;
  logic [15:0] remainder;
  logic [15:0] quotient;
  logic [4:0]  divide_count;
  logic        quotient_negative;
  logic [16:0] shifted_remainder;
  logic [17:0] msb_sum;
  logic signed [17:0] offset_value;
  logic [17:0] offset_magnitude;

  always_comb begin
    msb_sum = '0;
    for (int i = 0; i < 6; i++)
      msb_sum += 18'(weight[i]);
  end
  assign offset_value      = 18'(offset_measured >>> 1) - 18'(RESET_CODE << FRAC);
  assign offset_magnitude  = offset_value < 0 ? 18'(-offset_value) : 18'(offset_value);
  assign shifted_remainder = {remainder, dividend[29]};
  assign normalise_done    = normalising && !divide_busy && norm_step == 4'd8;

  // The weights, sums and divider change only at the end of a calibration
  // frame and while normalising, so they run on a gated clock, which saves
  // the clock power of about two thirds of the flops.
  logic calibration_enable;
  logic calibration_clock;
  assign calibration_enable = normalising || (frame_end && frame != CONVERSION);

  hogbit_clock_gate calibration_gate (
    .clk(clk),
    .enable(calibration_enable),
    .gated_clk(calibration_clock)
  );

  always_ff @(posedge calibration_clock or negedge rst_n) begin
    if (!rst_n) begin
      weight[0] <= 16'(32 << FRAC);
      for (int i = 1; i < 6; i++)
        weight[i] <= 16'((16 << i) << FRAC);
      lsb_unit          <= 14'(16 << 8);
      code_offset       <= -18'(RESET_CODE << FRAC);
      sum_up            <= '0;
      sum_down          <= '0;
      offset_measured   <= '0;
      norm_step         <= '0;
      divide_busy       <= 1'b0;
      dividend          <= '0;
      divisor           <= '0;
      remainder         <= '0;
      quotient          <= '0;
      divide_count      <= '0;
      quotient_negative <= 1'b0;
    end else begin
      if (frame_end && frame == CAL_UP)
        sum_up <= sum_up + 20'(found);
      if (frame_end && frame == CAL_DOWN) begin
        sum_down <= sum_down + 20'(found);
        if (pair_done) begin
          weight[cal_index] <= 16'(pair_total >> (CAL_PAIRS_LOG2 + 1));
          if (cal_index == 3'(CAL_FIRST))
            offset_measured <= 17'(pair_difference >>> (CAL_PAIRS_LOG2 + 1));
          sum_up   <= '0;
          sum_down <= '0;
          norm_step <= '0;
        end
      end

      if (normalising && !divide_busy && norm_step != 4'd8) begin
        if (norm_step == 4'd0)
          divisor <= msb_sum[15:0];
        divide_busy       <= 1'b1;
        divide_count      <= 5'd30;
        remainder         <= '0;
        quotient          <= '0;
        quotient_negative <= 1'b0;
        if (norm_step == 4'd6) begin
          dividend <= 30'(1) << 26;
        end else if (norm_step == 4'd7) begin
          dividend          <= 30'(offset_magnitude) << 14;
          quotient_negative <= offset_value < 0;
        end else begin
          dividend <= 30'(weight[norm_step[2:0]]) << 14;
        end
      end else if (divide_busy && divide_count != 5'd0) begin
        dividend <= dividend << 1;
        if (shifted_remainder >= 17'(divisor)) begin
          remainder <= 16'(shifted_remainder - 17'(divisor));
          quotient  <= {quotient[14:0], 1'b1};
        end else begin
          remainder <= shifted_remainder[15:0];
          quotient  <= {quotient[14:0], 1'b0};
        end
        divide_count <= divide_count - 5'd1;
      end else if (divide_busy) begin
        if (norm_step == 4'd6)
          lsb_unit <= quotient[13:0];
        else if (norm_step == 4'd7)
          code_offset <= quotient_negative ? -18'(quotient) : 18'(quotient);
        else
          weight[norm_step[2:0]] <= quotient;
        divide_busy <= 1'b0;
        norm_step   <= norm_step + 4'd1;
      end
    end
  end

endmodule


// Latch-based clock gate: the kit's cell in synthesis, its latch and AND in simulation
module hogbit_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
  logic enable_latched;
  always_latch
    if (!clk)
      enable_latched = enable;
  assign gated_clk = clk && enable_latched;
`endif

endmodule
