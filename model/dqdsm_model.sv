// Real-number model of the modulator, stepped by its testbench one substep at a time.
module dqdsm_model (
  input  logic tick,          // one substep per rising edge
  input  logic record,        // peaks are taken while high
  input  real  vin,           // differential input over the coming substep (V)
  output real  t,             // analog time at the start of the coming substep (s)
  output real  dt,            // substep (s)
  output int   code,          // flash code of the last rising edge, odd within +/-7
  output real  peak_x1,
  output real  peak_y,
  output real  y_sampled,     // integ2 output at the last rising edge
  output logic saturated      // the requantizer's B sum passed its limit after reset
);

  localparam int SUBSTEPS = 128;
  localparam int FALL = SUBSTEPS / 2;
  localparam int RESET_CYCLES = 4;
  localparam int REFP = 0, REFN = 1, VCM = 2;
  localparam int SIDE_P = 0, SIDE_N = 1;
  localparam int STATE_N = 0, STATE_Z = 1, STATE_P = 2;
  localparam real PI = 3.14159265358979;
  localparam real TANH_1PCT = 0.1742536;  // tanh(z) / z = 0.99 here
  localparam real WINDUP = 3.0;           // OTA states held within this many limits, tanh(3) = 0.995

  // PARAMETERS
  real par[string];

  real f_clk, jitter_rms, t_outer, t_inner;
  real vref_source[3], r_ref, c_ref;
  real g_in, c1, vg1, g_res, noise_in;
  real c2, rz, g12, vg2;
  real ota_a0[2], ota_fu[2], ota_fp2[2], ota_limit[2];
  real g_out[2][3];             // [side][reference]
  real q_out[3][3];             // [from][to], differential charge into integ1
  real g_inner[3];
  real g_corr[4][3];            // [weight index][reference]
  real thr[7];                  // mean of the thresholds at both chop polarities
  real off[7];                  // half of the threshold with the chop bit low less it with the bit high

  function automatic string transition_name(int from, int to);
    string letter[3] = '{"n", "z", "p"};
    return {"q_out_", letter[from], letter[to]};
  endfunction

  function automatic void list_names(ref string names[$]);
    names = '{"f_clk", "jitter_rms", "t_outer", "t_inner", "vrefp", "vrefn", "vcm", "r_ref", "c_ref",
              "g_in", "c1", "vg1", "g_res", "ota1_a0", "ota1_fu", "ota1_fp2", "ota1_swing", "noise_in",
              "g_outp_refp", "g_outp_refn", "g_outp_vcm", "g_outn_refp", "g_outn_refn", "g_outn_vcm",
              "c2", "rz", "g12", "vg2", "ota2_a0", "ota2_fu", "ota2_fp2", "ota2_swing",
              "g_inner_refp", "g_inner_refn"};
    for (int from = 0; from < 3; from++)
      for (int to = 0; to < 3; to++)
        names.push_back(transition_name(from, to));
    for (int weight = 1; weight <= 8; weight *= 2) begin
      names.push_back($sformatf("g_corr%0d_refp", weight));
      names.push_back($sformatf("g_corr%0d_refn", weight));
      names.push_back($sformatf("g_corr%0d_vcm", weight));
    end
    for (int k = 0; k < 7; k++) names.push_back($sformatf("thr%0d", k));
    for (int k = 0; k < 7; k++) names.push_back($sformatf("off%0d", k));
  endfunction

  // NUMBER SYNTAX
  // A value must be one decimal number, with an optional exponent, and nothing else.
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task automatic load_parameters(string path);
    int file, line_number;
    int known[string];
    string names[$], words[$];
    string line, word, name, value_text;
    real value;

    list_names(names);
    foreach (names[i]) known[names[i]] = 1;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      words = {};
      word = "";
      for (int i = 0; i < line.len() && line[i] != "#"; i++) begin
        if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
          if (word != "") words.push_back(word);
          word = "";
        end else begin
          word = {word, string'(line[i])};
        end
      end
      if (word != "") words.push_back(word);
      if (words.size() == 0) continue;
      if (words.size() != 2)
        $fatal(1, "%s:%0d: expected a name and a value", path, line_number);
      name = words[0];
      value_text = words[1];
      if (!known.exists(name))
        $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
      if (par.exists(name))
        $fatal(1, "%s:%0d: parameter %s given twice", path, line_number, name);
      if (!is_number(value_text) || $sscanf(value_text, "%f", value) != 1)
        $fatal(1, "%s:%0d: value of %s is not a number: %s", path, line_number, name, value_text);
      par[name] = value;
    end
    $fclose(file);

    foreach (names[i])
      if (!par.exists(names[i])) $fatal(1, "%s: parameter %s is missing", path, names[i]);
  endtask

  function automatic real number(string name);
    return par[name];
  endfunction

  function automatic real positive(string name);
    if (!(par[name] > 0)) $fatal(1, "parameter %s must be positive, is %g", name, par[name]);
    return par[name];
  endfunction

  task automatic take_parameters();
    f_clk = positive("f_clk");
    jitter_rms = number("jitter_rms");
    t_outer = number("t_outer");
    t_inner = number("t_inner");
    vref_source[REFP] = number("vrefp");
    vref_source[REFN] = number("vrefn");
    vref_source[VCM] = number("vcm");
    r_ref = positive("r_ref");
    c_ref = positive("c_ref");
    g_in = number("g_in");
    c1 = positive("c1");
    vg1 = number("vg1");
    g_res = number("g_res");
    noise_in = number("noise_in");
    c2 = positive("c2");
    rz = number("rz");
    g12 = number("g12");
    vg2 = number("vg2");
    for (int k = 0; k < 2; k++) begin
      ota_a0[k] = positive($sformatf("ota%0d_a0", k + 1));
      ota_fu[k] = positive($sformatf("ota%0d_fu", k + 1));
      ota_fp2[k] = positive($sformatf("ota%0d_fp2", k + 1));
      ota_limit[k] = positive($sformatf("ota%0d_swing", k + 1)) / $tanh(TANH_1PCT);
    end
    g_out[SIDE_P][REFP] = number("g_outp_refp");
    g_out[SIDE_P][REFN] = number("g_outp_refn");
    g_out[SIDE_P][VCM] = number("g_outp_vcm");
    g_out[SIDE_N][REFP] = number("g_outn_refp");
    g_out[SIDE_N][REFN] = number("g_outn_refn");
    g_out[SIDE_N][VCM] = number("g_outn_vcm");
    for (int from = 0; from < 3; from++)
      for (int to = 0; to < 3; to++)
        q_out[from][to] = number(transition_name(from, to));
    g_inner[REFP] = number("g_inner_refp");
    g_inner[REFN] = number("g_inner_refn");
    g_inner[VCM] = 0.0;
    for (int j = 0; j < 4; j++) begin
      g_corr[j][REFP] = number($sformatf("g_corr%0d_refp", 1 << j));
      g_corr[j][REFN] = number($sformatf("g_corr%0d_refn", 1 << j));
      g_corr[j][VCM] = number($sformatf("g_corr%0d_vcm", 1 << j));
    end
    for (int k = 0; k < 7; k++) begin
      thr[k] = number($sformatf("thr%0d", k));
      off[k] = number($sformatf("off%0d", k));
    end

    dt = 1.0 / f_clk / SUBSTEPS;

    // The DAC controls are read one substep after the falling edge.
    if (t_outer < (FALL + 2) * dt || t_outer > (SUBSTEPS - 2) * dt)
      $fatal(1, "t_outer %g s lies outside the second half period", t_outer);
    if (t_inner < (FALL + 2) * dt || t_inner > (SUBSTEPS - 2) * dt)
      $fatal(1, "t_inner %g s lies outside the second half period", t_inner);
    if (jitter_rms < 0 || jitter_rms > dt / 8) $fatal(1, "jitter_rms %g s out of range", jitter_rms);
    if (noise_in < 0) $fatal(1, "noise_in must not be negative");
  endtask

  // RANDOM SEQUENCES
  // xorshift64*, so a seed gives the same record on every simulator
  longint unsigned rng;

  function automatic real uniform();
    longint unsigned scrambled;
    rng ^= rng >> 12;
    rng ^= rng << 25;
    rng ^= rng >> 27;
    scrambled = rng * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // REQUANTIZER
  logic       clk, rst_n;
  logic [6:0] therm, therm_sampled;
  logic [6:0] chop;
  logic [6:0] inner_t;
  logic       out_p, out_z, out_n;
  logic [3:0] corr_p, corr_z, corr_n;
  logic [2:0] rtl_code;

  dq_requant requant (
    .clk(clk), .rst_n(rst_n), .therm(therm), .chop(chop), .inner_t(inner_t),
    .out_p(out_p), .out_z(out_z), .out_n(out_n),
    .corr_p(corr_p), .corr_z(corr_z), .corr_n(corr_n), .code(rtl_code)
  );

  // STATES
  real s1;                      // x1 + vs1, the charge on C1 over C1
  real vc2;                     // differential voltage on C2
  real ota_u[2], ota_x[2];      // OTA pole states, before the output limit
  real vref[3];                 // reference nodes

  int  cycle, step;
  int  outer_state, outer_next;
  logic [6:0] inner_state, inner_next;
  logic [3:0] corr_p_state, corr_z_state, corr_n_state;
  logic [3:0] corr_p_next, corr_z_next, corr_n_next;
  int  outer_switch_step, inner_switch_step;
  real outer_fraction, inner_fraction;   // part of the switching substep before the switch

  function automatic real clamp(real x, real bound);
    return x > bound ? bound : (x < -bound ? -bound : x);
  endfunction

  function automatic real output_limit(int k, real x);
    return ota_limit[k] * $tanh(x / ota_limit[k]);
  endfunction

  function automatic real output_slope(int k, real x);
    real c = $tanh(x / ota_limit[k]);
    return 1.0 - c * c;
  endfunction

  // OTA UPDATE
  // Backward Euler on both poles with the summing node closed around them, vs = beta (w - x),
  // and the limit linearized at the present output. The closed loop of an OTA sits at fu,
  // up to ten times the substep rate in the ideal case, where an explicit step diverges.
  task automatic ota_step(int k, real w, real beta);
    real a = 2.0 * PI * ota_fu[k] / ota_a0[k] * dt;
    real b = 2.0 * PI * ota_fp2[k] * dt;
    real x = output_limit(k, ota_x[k]);
    real slope = output_slope(k, ota_x[k]);
    real m = a * ota_a0[k] * beta / (1.0 + a);
    real x_next;
    x_next = (ota_x[k] + b * ota_u[k] / (1.0 + a) + b * m * (w - x + slope * ota_x[k]))
           / (1.0 + b + b * m * slope);
    ota_u[k] = ota_u[k] / (1.0 + a) + m * (w - x - slope * (x_next - ota_x[k]));
    ota_x[k] = x_next;

    // An overloaded OTA holds its rail instead of winding up, so recovery from overload
    // takes as long as the circuit's.
    ota_u[k] = clamp(ota_u[k], WINDUP * ota_limit[k]);
    ota_x[k] = clamp(ota_x[k], WINDUP * ota_limit[k]);
  endtask

  // DAC PATHS
  // g[side][reference] of every element connected in a given state
  typedef real paths_t[2][3];

  function automatic paths_t outer_paths(int state);
    paths_t g = '{default: '{default: 0.0}};
    case (state)
      STATE_P: begin g[SIDE_P][REFN] = g_out[SIDE_P][REFN]; g[SIDE_N][REFP] = g_out[SIDE_N][REFP]; end
      STATE_N: begin g[SIDE_P][REFP] = g_out[SIDE_P][REFP]; g[SIDE_N][REFN] = g_out[SIDE_N][REFN]; end
      default: begin g[SIDE_P][VCM] = g_out[SIDE_P][VCM]; g[SIDE_N][VCM] = g_out[SIDE_N][VCM]; end
    endcase
    return g;
  endfunction

  function automatic paths_t integ2_paths(logic [6:0] inner, logic [3:0] cp, logic [3:0] cz, logic [3:0] cn);
    paths_t g = '{default: '{default: 0.0}};
    for (int i = 0; i < 7; i++) begin
      if (inner[i]) begin
        g[SIDE_P][REFN] += g_inner[REFN];
        g[SIDE_N][REFP] += g_inner[REFP];
      end else begin
        g[SIDE_P][REFP] += g_inner[REFP];
        g[SIDE_N][REFN] += g_inner[REFN];
      end
    end
    for (int j = 0; j < 4; j++) begin
      if (int'(cp[j]) + int'(cz[j]) + int'(cn[j]) != 1) $fatal(1, "correction element %0d is not one-hot", j);
      if (cp[j]) begin
        g[SIDE_P][REFN] += g_corr[j][REFN];
        g[SIDE_N][REFP] += g_corr[j][REFP];
      end else if (cn[j]) begin
        g[SIDE_P][REFP] += g_corr[j][REFP];
        g[SIDE_N][REFN] += g_corr[j][REFN];
      end else begin
        g[SIDE_P][VCM] += g_corr[j][VCM];
        g[SIDE_N][VCM] += g_corr[j][VCM];
      end
    end
    return g;
  endfunction

  function automatic paths_t blend(paths_t old_paths, paths_t new_paths, real fraction);
    paths_t g;
    for (int side = 0; side < 2; side++)
      for (int r = 0; r < 3; r++)
        g[side][r] = fraction * old_paths[side][r] + (1.0 - fraction) * new_paths[side][r];
    return g;
  endfunction

  // FLASH
  // Comparator k decides against thr + off with its chop bit low and thr - off with it high,
  // and its latch holds the decision swapped by the same bit.
  function automatic logic [6:0] flash(real y, logic [6:0] swap);
    logic [6:0] decision;
    for (int k = 0; k < 7; k++)
      decision[k] = y > (swap[k] ? thr[k] - off[k] : thr[k] + off[k]);
    return decision;
  endfunction

  function automatic int ones_of(logic [6:0] bits);
    int ones = 0;
    for (int k = 0; k < 7; k++) ones += int'(bits[k]);
    return ones;
  endfunction

  // START
  initial begin
    string path;
    longint unsigned seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    load_parameters(path);
    take_parameters();
    rng = seed * 64'h9E3779B97F4A7C15 + 64'h6A09E667F3BCC909;

    s1 = 0.0;
    vc2 = 0.0;
    ota_u = '{0.0, 0.0};
    ota_x = '{0.0, 0.0};
    vref = vref_source;
    clk = 0;
    rst_n = 0;
    therm = 7'b0000111;
    outer_state = STATE_Z;
    outer_next = STATE_Z;
    inner_state = 7'b0000111;
    inner_next = 7'b0000111;
    {corr_p_state, corr_z_state, corr_n_state} = {4'b0000, 4'b1111, 4'b0000};
    {corr_p_next, corr_z_next, corr_n_next} = {4'b0000, 4'b1111, 4'b0000};
    outer_switch_step = -1;
    inner_switch_step = -1;
    cycle = 0;
    step = 0;
    t = 0.0;
    code = -1;
    peak_x1 = 0.0;
    peak_y = 0.0;
    y_sampled = 0.0;
    saturated = 0;
  end

  // SUBSTEP
  always @(posedge tick) begin
    real x1, y, vs1, vs2, i1, i2, i2_source, g2_total, vin_total, jitter, switch_time;
    real noise_scale;
    paths_t g1, g2;
    logic [6:0] decision;

    x1 = output_limit(0, ota_x[0]);
    y = output_limit(1, ota_x[1]);

    // LOGIC EVENTS
    // The flash samples at the rising edge and its SR latches move one substep later, so
    // the requantizer registers its state on the code before. The chop bits are read before
    // this edge, while they still hold the value registered at the last falling edge, which
    // the requantizer copies at this edge to undo the swap. OUT is read at the falling edge,
    // the registered controls one substep after it.
    if (step == 0) begin
      y_sampled = y;
      decision = flash(y, chop);
      therm_sampled = decision ^ chop;
      code = 2 * ones_of(decision) - 7;
      if (rst_n && (requant.b_sum > 9'sd127 || requant.b_sum < -9'sd127)) saturated = 1;
      clk = 1;
    end
    if (step == 1) therm = therm_sampled;
    if (step == FALL / 2 && cycle == RESET_CYCLES) rst_n = 1;
    if (step == FALL) begin
      outer_next = out_p ? STATE_P : (out_n ? STATE_N : STATE_Z);
      if (int'(out_p) + int'(out_z) + int'(out_n) != 1) $fatal(1, "outer decision is not one-hot");
      clk = 0;
      jitter = jitter_rms * gaussian();
      switch_time = (t_outer + jitter) / dt;
      outer_switch_step = int'($floor(switch_time));
      outer_fraction = switch_time - outer_switch_step;
      switch_time = (t_inner + jitter) / dt;
      inner_switch_step = int'($floor(switch_time));
      inner_fraction = switch_time - inner_switch_step;
    end
    if (step == FALL + 1) begin
      inner_next = inner_t;
      {corr_p_next, corr_z_next, corr_n_next} = {corr_p, corr_z, corr_n};
    end

    // DAC PATHS OVER THIS SUBSTEP
    g1 = outer_paths(outer_state);
    if (step == outer_switch_step) begin
      g1 = blend(g1, outer_paths(outer_next), outer_fraction);
      s1 += q_out[outer_state][outer_next] / c1;
      outer_state = outer_next;
    end
    g2 = integ2_paths(inner_state, corr_p_state, corr_z_state, corr_n_state);
    if (step == inner_switch_step) begin
      g2 = blend(g2, integ2_paths(inner_next, corr_p_next, corr_z_next, corr_n_next), inner_fraction);
      inner_state = inner_next;
      {corr_p_state, corr_z_state, corr_n_state} = {corr_p_next, corr_z_next, corr_n_next};
    end

    // NODE VOLTAGES
    vs1 = s1 - x1;
    i2_source = g12 * x1;
    g2_total = g12;
    for (int r = 0; r < 3; r++) begin
      i2_source += g2[SIDE_P][r] * (vref[r] - vg2) - g2[SIDE_N][r] * (vref[r] - vg2);
      g2_total += 0.5 * (g2[SIDE_P][r] + g2[SIDE_N][r]);
    end
    vs2 = (vc2 + rz * i2_source - y) / (1.0 + rz * g2_total);

    // CURRENTS INTO THE SUMMING NODES
    // Thermal noise of the resistors, DAC bars and OTA1 enters as one white source at the
    // input, sized from the input-referred density of a .noise run. A held sample of rms
    // sigma over dt has a one-sided density of sqrt(2 dt) sigma.
    noise_scale = noise_in / $sqrt(2.0 * dt);
    vin_total = vin + noise_scale * gaussian();
    i1 = g_in * (vin_total - vs1) - g_res * (y + vs1);
    for (int r = 0; r < 3; r++)
      i1 += g1[SIDE_P][r] * (vref[r] - vg1 - 0.5 * vs1) - g1[SIDE_N][r] * (vref[r] - vg1 + 0.5 * vs1);
    i2 = i2_source - g2_total * vs2;

    // REFERENCE NODES
    // Backward Euler, because r_ref c_ref is close to the substep.
    for (int r = 0; r < 3; r++) begin
      real load_g, load_i;
      load_g = g1[SIDE_P][r] + g1[SIDE_N][r] + g2[SIDE_P][r] + g2[SIDE_N][r];
      load_i = g1[SIDE_P][r] * (vg1 + 0.5 * vs1) + g1[SIDE_N][r] * (vg1 - 0.5 * vs1)
             + g2[SIDE_P][r] * (vg2 + 0.5 * vs2) + g2[SIDE_N][r] * (vg2 - 0.5 * vs2);
      vref[r] = (vref[r] + dt / c_ref * (vref_source[r] / r_ref + load_i))
              / (1.0 + dt / c_ref * (1.0 / r_ref + load_g));
    end

    // INTEGRATORS
    s1 += dt * i1 / c1;
    vc2 += dt * i2 / c2;
    ota_step(0, s1, 1.0);
    ota_step(1, vc2 + rz * i2_source, 1.0 / (1.0 + rz * g2_total));

    // PEAKS
    if (record) begin
      x1 = output_limit(0, ota_x[0]);
      y = output_limit(1, ota_x[1]);
      if ((x1 < 0 ? -x1 : x1) > peak_x1) peak_x1 = x1 < 0 ? -x1 : x1;
      if ((y < 0 ? -y : y) > peak_y) peak_y = y < 0 ? -y : y;
    end
    if (x1 != x1 || y != y) $fatal(1, "the model diverged at t = %g s", t);

    step++;
    if (step == SUBSTEPS) begin
      step = 0;
      cycle++;
    end
    t = (real'(cycle) * SUBSTEPS + step) * dt;
  end

endmodule
