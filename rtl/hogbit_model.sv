// Real-number stand-in for hogbit_core, wrapped around the real sequencer.
//
// Each side's top plate T and bridge node B follow the array's two charge
// equations, with the charges frozen when top_reset opens and solved again
// at every latch instant. The MSB bottom plates sample the input with its
// settling error and kT/C noise, each trial keeps a fraction of its step
// unsettled, and the comparator decides on T_p - T_n with its offset and a
// seeded Gaussian noise draw. Each side moves only with its own dac bits.

`timescale 1ns/1ps

module hogbit_model #(
  parameter int CAL_FIRST = 0,
  parameter int CAL_PAIRS_LOG2 = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  real         vinp,
  input  real         vinn,
  output logic [11:0] data,
  output logic        valid,
  output logic        cal_busy
);

  localparam int P = 0;
  localparam int N = 1;
  localparam int MSB_FIRST = 6;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979323846;

  // Parameters, in SI units, set through set_parameter before reset
  real vref, vcm_in, vcm_top, temp_k;
  real top_bp [2][12];
  real top_lift [2];
  real top_ground [2];
  real bridge_top [2];
  real bridge_bp [2][12];
  real bridge_lift [2];
  real bridge_ground [2];
  real offset_v, noise_v, tau_s, track_s, dac_residual;

  // Control lines of the core
  logic reset_top, convert, drive_en, comp_en, lift;
  logic [11:0] dac_p, dac_n;
  logic comp = 1'b0;

  hogbit_sequencer #(
    .CAL_FIRST(CAL_FIRST),
    .CAL_PAIRS_LOG2(CAL_PAIRS_LOG2)
  ) sequencer (.*);

  // Node state of each side
  real plate [2][12];
  real lift_plate [2];
  real charge_top [2];
  real charge_bridge [2];
  real top [2];
  real bridge [2];
  real top_latched [2];
  int  conversions_sampled;

  // Last latch: top-plate difference it decided on (offset and noise left out)
  // and its decision, read by benches for each conversion's effective input
  real residue_v = 0.0;
  logic decision = 1'b0;

  // Parameter names as in the parameter file: nine shared ones, then 29 for
  // each side. The lookup stays out of line, since Verilator would otherwise
  // copy the whole name table into every caller.
  localparam int SHARED_PARAMETERS = 9;
  localparam int SIDE_PARAMETERS = 29;
  localparam int PARAMETERS = SHARED_PARAMETERS + 2 * SIDE_PARAMETERS;

  function automatic string parameter_name(input int slot);
    /* verilator no_inline_task */
    string shared [SHARED_PARAMETERS] = '{"vref", "vcm_in", "vcm_top", "temp_k", "offset_v", "noise_v",
                                          "tau_s", "track_s", "dac_residual"};
    string side;
    int item;
    if (slot < SHARED_PARAMETERS)
      return shared[slot];
    side = slot < SHARED_PARAMETERS + SIDE_PARAMETERS ? "p" : "n";
    item = (slot - SHARED_PARAMETERS) % SIDE_PARAMETERS;
    if (item < 12)
      return $sformatf("top_%s_bp%0d", side, item);
    if (item < 24)
      return $sformatf("bridge_%s_bp%0d", side, item - 12);
    case (item)
      24:      return {"top_", side, "_lift"};
      25:      return {"top_", side, "_ground"};
      26:      return {"bridge_", side, "_top"};
      27:      return {"bridge_", side, "_lift"};
      default: return {"bridge_", side, "_ground"};
    endcase
  endfunction

  function automatic int parameter_slot(input string name);
    /* verilator no_inline_task */
    for (int slot = 0; slot < PARAMETERS; slot++)
      if (parameter_name(slot) == name)
        return slot;
    return -1;
  endfunction

  function automatic void store(input int slot, input real value);
    int s, item;
    case (slot)
      0: vref = value;
      1: vcm_in = value;
      2: vcm_top = value;
      3: temp_k = value;
      4: offset_v = value;
      5: noise_v = value;
      6: tau_s = value;
      7: track_s = value;
      8: dac_residual = value;
      default: begin
        s = (slot - SHARED_PARAMETERS) / SIDE_PARAMETERS;
        item = (slot - SHARED_PARAMETERS) % SIDE_PARAMETERS;
        if (item < 12)
          top_bp[s][item] = value;
        else if (item < 24)
          bridge_bp[s][item - 12] = value;
        else if (item == 24)
          top_lift[s] = value;
        else if (item == 25)
          top_ground[s] = value;
        else if (item == 26)
          bridge_top[s] = value;
        else if (item == 27)
          bridge_lift[s] = value;
        else
          bridge_ground[s] = value;
      end
    endcase
  endfunction

  function automatic real stored(input int slot);
    int s, item;
    case (slot)
      0: return vref;
      1: return vcm_in;
      2: return vcm_top;
      3: return temp_k;
      4: return offset_v;
      5: return noise_v;
      6: return tau_s;
      7: return track_s;
      8: return dac_residual;
      default: begin
        s = (slot - SHARED_PARAMETERS) / SIDE_PARAMETERS;
        item = (slot - SHARED_PARAMETERS) % SIDE_PARAMETERS;
        if (item < 12)
          return top_bp[s][item];
        if (item < 24)
          return bridge_bp[s][item - 12];
        if (item == 24)
          return top_lift[s];
        if (item == 25)
          return top_ground[s];
        if (item == 26)
          return bridge_top[s];
        if (item == 27)
          return bridge_lift[s];
        return bridge_ground[s];
      end
    endcase
  endfunction

  function automatic bit set_parameter(input string name, input real value);
    int slot;
    slot = parameter_slot(name);
    if (slot < 0)
      return 0;
    store(slot, value);
    return 1;
  endfunction

  // Every parameter starts as NaN, so one that was never set is found here.
  // The bits are tested because a compiler may fold value != value to false.
  function automatic bit unset(input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
  endfunction

  function automatic string missing_parameter();
    for (int slot = 0; slot < PARAMETERS; slot++)
      if (unset(stored(slot)))
        return parameter_name(slot);
    return "";
  endfunction

  initial begin
    real nan;
    nan = $bitstoreal(64'h7ff8000000000000);
    for (int slot = 0; slot < PARAMETERS; slot++)
      store(slot, nan);
    for (int s = 0; s < 2; s++) begin
      for (int k = 0; k < 12; k++)
        plate[s][k] = 0.0;
      lift_plate[s] = 0.0;
    end
    conversions_sampled = 0;
  end

  // Seeded Gaussian draws: splitmix64 and Box-Muller
  longint unsigned random_state = 64'd1;

  function automatic void set_seed(input longint unsigned seed);
    random_state = seed;
  endfunction

  function automatic real uniform();
    longint unsigned z;
    random_state += 64'h9e3779b97f4a7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // Capacitance matrix of one side: a11 T - C_B B on the top plate, a22 B - C_B T on the bridge node
  function automatic real top_total(input int s);
    real sum;
    sum = top_lift[s] + bridge_top[s] + top_ground[s];
    for (int k = 0; k < 12; k++)
      sum += top_bp[s][k];
    return sum;
  endfunction

  function automatic real bridge_total(input int s);
    real sum;
    sum = bridge_lift[s] + bridge_top[s] + bridge_ground[s];
    for (int k = 0; k < 12; k++)
      sum += bridge_bp[s][k];
    return sum;
  endfunction

  // T and B of one side from
  //   sum_k Ct_k (T - V_k) + Ct_lift (T - V_lift) + C_B (T - B) + C_PT T = Q_T
  //   sum_k Cb_k (B - V_k) + Cb_lift (B - V_lift) + C_B (B - T) + C_PB B = Q_B
  function automatic void solve_nodes(input int s);
    real a11, a22, driven_top, driven_bridge, determinant;
    a11 = top_total(s);
    a22 = bridge_total(s);
    driven_top = charge_top[s] + top_lift[s] * lift_plate[s];
    driven_bridge = charge_bridge[s] + bridge_lift[s] * lift_plate[s];
    for (int k = 0; k < 12; k++) begin
      driven_top += top_bp[s][k] * plate[s][k];
      driven_bridge += bridge_bp[s][k] * plate[s][k];
    end
    determinant = a11 * a22 - bridge_top[s] * bridge_top[s];
    top[s] = (a22 * driven_top + bridge_top[s] * driven_bridge) / determinant;
    bridge[s] = (a11 * driven_bridge + bridge_top[s] * driven_top) / determinant;
  endfunction

  function automatic logic [11:0] dac(input int s);
    return s == P ? dac_p : dac_n;
  endfunction

  // Plate drivers: the MSB plates only while drive_en is high, the LSB segment and lift always
  function automatic void drive_plates(input int s);
    logic [11:0] bits;
    bits = dac(s);
    for (int k = 0; k < 12; k++)
      if (k < MSB_FIRST || drive_en)
        plate[s][k] = bits[k] ? vref : 0.0;
    lift_plate[s] = lift ? vref : 0.0;
  endfunction

  // Sampling instant: top_reset opens with T = B = vcm_top. In a conversion the
  // MSB plates have tracked the input for track_s from where the last trial left them.
  always @(negedge reset_top) begin
    real settling;
    settling = $exp(-track_s / tau_s);
    for (int s = 0; s < 2; s++) begin
      real input_v, a11, a22, kt, draw_top, draw_bridge;
      input_v = s == P ? vinp : vinn;
      drive_plates(s);
      if (convert)
        for (int k = MSB_FIRST; k < 12; k++)
          plate[s][k] = input_v + (plate[s][k] - input_v) * settling;

      charge_top[s] = top_ground[s] * vcm_top + top_lift[s] * (vcm_top - lift_plate[s]);
      charge_bridge[s] = bridge_ground[s] * vcm_top + bridge_lift[s] * (vcm_top - lift_plate[s]);
      for (int k = 0; k < 12; k++) begin
        charge_top[s] += top_bp[s][k] * (vcm_top - plate[s][k]);
        charge_bridge[s] += bridge_bp[s][k] * (vcm_top - plate[s][k]);
      end

      // kT/C: the frozen charges have covariance kT times the capacitance matrix
      a11 = top_total(s);
      a22 = bridge_total(s);
      kt = BOLTZMANN * temp_k;
      draw_top = gaussian();
      draw_bridge = gaussian();
      charge_top[s] += $sqrt(kt * a11) * draw_top;
      charge_bridge[s] += $sqrt(kt) * (-bridge_top[s] / $sqrt(a11) * draw_top
                          + $sqrt(a22 - bridge_top[s] * bridge_top[s] / a11) * draw_bridge);
      solve_nodes(s);
    end
    if (convert)
      conversions_sampled++;
  end

  // Latch: fires while clk is low with comp_en high. Each top plate still
  // carries dac_residual of its last step, whichever way the step went.
  always @(negedge clk) begin
    if (comp_en) begin
      for (int s = 0; s < 2; s++) begin
        real previous;
        previous = top[s];
        drive_plates(s);
        solve_nodes(s);
        top_latched[s] = top[s] + dac_residual * (previous - top[s]);
      end
      residue_v = top_latched[P] - top_latched[N];
      decision = residue_v + offset_v + noise_v * gaussian() > 0.0;
      comp <= decision;
    end
  end

endmodule
