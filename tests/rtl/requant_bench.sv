// Checks dq_requant every cycle against the model's vectors and a seeded reference run.
`timescale 1ns/1ps
module requant_bench;

  localparam real PERIOD = 31.25;
  localparam real HALF = PERIOD / 2;
  localparam real THERM_DELAY = 1.3;      // SR latches after the rising edge
  localparam int SHOWN = 10;
  localparam logic [30:0] CHOP_SEED = 31'h2B6D1F35;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [6:0] therm = 7'b0000111;
  logic [6:0] chop;
  logic [6:0] inner_t;
  logic out_p, out_z, out_n;
  logic [3:0] corr_p, corr_z, corr_n;
  logic [2:0] code;

  dq_requant dut (.*);

  always #(HALF) clk = ~clk;

  // RUN SETTINGS
  string vector_file = "";
  longint total_cycles = 64'd10_000_000;
  int unsigned seed = 32'd1;

  // RESULTS
  longint cycles = 0;
  longint vector_cycles = 0;
  longint failures = 0;
  int peak_a = 0;
  int peak_b = 0;
  int peak_c = 0;

  // REFERENCE STATE, A[n-1], B[n-1], B[n-2]
  int ref_a = 0;
  int ref_b = 0;
  int ref_b2 = 0;

  // STATE SEEN AT THE PINS
  int seen_a = 0;
  int seen_b = 0;

  // REFERENCE CHOP SEQUENCE
  logic [30:0] ref_lfsr = CHOP_SEED;
  logic [6:0] ref_chop = '0;

  function automatic int magnitude(input int x);
    return x < 0 ? -x : x;
  endfunction

  function automatic logic [6:0] therm_of(input int v);
    return 7'((1 << ((v + 7) / 2)) - 1);
  endfunction

  // Decision, A and correction of one cycle from the reference state, which moves only in advance_reference.
  task automatic reference_cycle(input int v, output int d, output int a, output int c, output int b);
    int w;
    w = 400 * v - 520 * ref_a - 169 * ref_b2;
    if (w >= 1600) d = 1;
    else if (w < -1600) d = -1;
    else d = 0;
    a = ref_a + 8 * d - v;
    if (a > 8) begin
      d = d - 1;
      a = a - 8;
    end else if (a < -8) begin
      d = d + 1;
      a = a + 8;
    end
    c = -(a + ref_a);
    b = ref_b + a;
  endtask

  task automatic advance_reference(input int a, input int b);
    ref_b2 = ref_b;
    ref_b = b > 127 ? 127 : (b < -127 ? -127 : b);
    ref_a = a;
  endtask

  // Seven steps of x^31 + x^28 + 1, one bit at a time, the first for comparator 0.
  task automatic advance_chop();
    logic fresh;
    for (int j = 0; j < 7; j++) begin
      fresh = ref_lfsr[30] ^ ref_lfsr[27];
      ref_lfsr = {ref_lfsr[29:0], fresh};
      ref_chop[j] = fresh;
    end
  endtask

  // A cycle counts once however many of its checks fail.
  bit cycle_failed;

  task automatic fail(input string what);
    cycle_failed = 1'b1;
    if (failures < SHOWN) $display("FAIL cycle %0d: %s", cycles, what);
  endtask

  // SEEDED STIMULUS
  int unsigned random_state;
  int mode = 0;
  int remaining = 0;
  int level = 0;
  int other = 0;
  int period = 2;
  int phase = 0;
  real amplitude = 0.0;
  logic restart_next = 1'b0;

  function automatic int unsigned random32();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  function automatic int below(input int limit);
    return int'(random32() % limit);
  endfunction

  function automatic int random_code();
    return 2 * below(8) - 7;
  endfunction

  function automatic int clamp_code(input int v);
    return v > 7 ? 7 : (v < -7 ? -7 : v);
  endfunction

  function automatic int odd_code(input real x);
    return clamp_code(2 * $rtoi($floor(x / 2.0)) + 1);
  endfunction

  // A new segment every 1 to 4096 cycles, one in 16 of them from reset.
  function automatic int seeded_code();
    int v;
    if (remaining == 0) begin
      mode = below(7);
      remaining = 1 + below(4096);
      level = random_code();
      other = random_code();
      period = 2 + below(79);
      phase = 0;
      amplitude = 8.0 * real'(below(1000)) / 1000.0;
      if (below(16) == 0) restart_next = 1'b1;
    end
    remaining--;
    phase++;
    case (mode)
      0: v = random_code();
      1: v = level;
      2: v = (phase % period) < period / 2 ? 7 : -7;
      3: v = (phase % period) < period / 2 ? level : other;
      4: begin
        level = clamp_code(level + 2 * (below(3) - 1));
        v = level;
      end
      5: v = odd_code(amplitude * $sin(6.283185307179586 * phase / (period * 5)));
      default: v = (below(8) == 0) ? -level : level;
    endcase
    return v;
  endfunction

  // ONE CYCLE
  // The bench plays the flash. Each comparator samples with the chop bit that the DUT presents
  // at the rising edge, and THERM follows 1.3 ns later with those bits swapped. The state
  // moves on the rising edge, OUT is combinational and is checked before the falling edge and
  // again before the next rising edge, and the controls and the next chop word are read after
  // the falling edge that registers them.
  task automatic run_cycle(input int v, input bit restart, input bit from_model, input int model_d,
                           input int model_c, input int model_chop);
    int d, a, c, b, seen_d, seen_c, a_before;
    logic [3:0] want_mag;
    logic [2:0] outer;
    logic [6:0] swap;

    cycle_failed = 1'b0;
    @(posedge clk);
    if (restart) begin
      #0.5 rst_n = 1'b0;
      @(posedge clk);
      swap = chop;
      #0.5 rst_n = 1'b1;
      ref_a = 0;
      ref_b = 0;
      ref_b2 = 0;
      seen_a = 0;
      seen_b = 0;
      ref_lfsr = CHOP_SEED;
      ref_chop = '0;
      #(THERM_DELAY - 0.5) therm = therm_of(v) ^ swap;
    end else begin
      swap = chop;
      #(THERM_DELAY) therm = therm_of(v) ^ swap;
    end
    if (swap !== ref_chop) fail($sformatf("chop %b at the rising edge, want %b", swap, ref_chop));

    reference_cycle(v, d, a, c, b);
    if (from_model && (model_d != d || model_c != c))
      fail($sformatf("model d %0d c %0d, reference d %0d c %0d at v %0d", model_d, model_c, d, c, v));

    // outer decision before the falling edge
    #(HALF - THERM_DELAY - 0.5);
    if ({out_p, out_z, out_n} != {d == 1, d == 0, d == -1})
      fail($sformatf("outer p/z/n %b%b%b, want d %0d at v %0d", out_p, out_z, out_n, d, v));
    seen_d = int'(out_p) - int'(out_n);
    outer = {out_p, out_z, out_n};

    // controls and chop word after the falling edge
    @(negedge clk);
    #1;
    advance_chop();
    if (chop !== ref_chop) fail($sformatf("chop %b, want %b", chop, ref_chop));
    if (from_model && 7'(model_chop) != ref_chop)
      fail($sformatf("model chop %b, reference %b", 7'(model_chop), ref_chop));
    want_mag = 4'(magnitude(c));
    if (magnitude(c) > 15) fail($sformatf("reference correction %0d beyond 15 half units", c));
    if (inner_t !== therm_of(v)) fail($sformatf("inner_t %b, want %b at v %0d", inner_t, therm_of(v), v));
    if (code !== 3'((v + 7) / 2)) fail($sformatf("code %0d at v %0d", code, v));
    if (corr_p !== (c > 0 ? want_mag : 4'b0000) || corr_n !== (c < 0 ? want_mag : 4'b0000)
        || corr_z !== ~want_mag)
      fail($sformatf("correction p %b z %b n %b, want c %0d", corr_p, corr_z, corr_n, c));

    // correction against the outer decision that the DAC took
    seen_c = 0;
    for (int j = 0; j < 4; j++) begin
      if (int'(corr_p[j]) + int'(corr_z[j]) + int'(corr_n[j]) != 1)
        fail($sformatf("correction element %0d not one-hot", j));
      seen_c += (int'(corr_p[j]) - int'(corr_n[j])) << j;
    end
    a_before = seen_a;
    seen_a = seen_a + 8 * seen_d - v;
    seen_b = seen_b + seen_a;
    if (seen_c + seen_a + a_before != 0)
      fail($sformatf("correction %0d half units, A %0d, A before %0d", seen_c, seen_a, a_before));
    if (magnitude(seen_a) > 8) fail($sformatf("A %0d beyond 8", seen_a));
    if (magnitude(seen_b) > 127) fail($sformatf("B %0d beyond 127, clamped", seen_b));
    if (magnitude(seen_a) > peak_a) peak_a = magnitude(seen_a);
    if (magnitude(seen_b) > peak_b) peak_b = magnitude(seen_b);
    if (magnitude(seen_c) > peak_c) peak_c = magnitude(seen_c);

    // OUT holds until the next rising edge
    #(HALF - 1.1);
    if ({out_p, out_z, out_n} != outer)
      fail($sformatf("outer p/z/n moved from %b to %b before the rising edge", outer, {out_p, out_z, out_n}));

    advance_reference(a, b);
    if (cycle_failed) failures++;
    cycles++;
  endtask

  // MODEL VECTORS
  task automatic run_vectors(input string path);
    int handle, count, status, restart, v, d, c, word;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", path);
    status = $fscanf(handle, "%d\n", count);
    if (status != 1 || count <= 0) $fatal(1, "no cycle count at the top of %s", path);
    for (int line = 0; line < count; line++) begin
      status = $fscanf(handle, "%d %d %d %d %d\n", restart, v, d, c, word);
      if (status != 5 || (restart != 0 && restart != 1) || v % 2 == 0 || v > 7 || v < -7
          || d > 1 || d < -1 || word < 0 || word > 127 || (line == 0 && restart != 1))
        $fatal(1, "garbled line %0d of %s", line + 2, path);
      run_cycle(v, restart == 1, 1'b1, d, c, word);
    end
    status = $fscanf(handle, "%d", v);
    if (status == 1) $fatal(1, "%s holds more than its %0d cycles", path, count);
    $fclose(handle);
    vector_cycles = count;
  endtask

  initial begin
    void'($value$plusargs("vectors=%s", vector_file));
    void'($value$plusargs("cycles=%d", total_cycles));
    void'($value$plusargs("seed=%d", seed));
    random_state = seed == 0 ? 32'd1 : seed;

    #(HALF + 1.0) rst_n = 1'b1;
    if (vector_file != "") run_vectors(vector_file);
    if (vector_cycles > total_cycles) $fatal(1, "the vectors hold more than %0d cycles", total_cycles);

    // seeded run from reset
    restart_next = 1'b1;
    while (cycles < total_cycles) begin
      int v;
      v = seeded_code();
      run_cycle(v, restart_next, 1'b0, 0, 0, 0);
      restart_next = 1'b0;
    end

    $display("cycles %0d (%0d from the model's vectors, %0d seeded from %0d), peak |A| %0d, peak |B| %0d, peak |c| %0d half units",
             cycles, vector_cycles, cycles - vector_cycles, seed, peak_a, peak_b, peak_c);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
