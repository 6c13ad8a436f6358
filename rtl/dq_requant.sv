// Tri-level requantizer and correction code for the dual-quantization modulator.
module dq_requant (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] therm,       // flash thermometer as latched, each bit swapped by its chop bit
  output logic [6:0] chop,        // comparator swaps for the next sample
  output logic [6:0] inner_t,
  output logic       out_p,
  output logic       out_z,
  output logic       out_n,
  output logic [3:0] corr_p,
  output logic [3:0] corr_z,
  output logic [3:0] corr_n,
  output logic [2:0] code         // ones in the true decisions, v = 2 code - 7
);

  localparam int A_LIMIT = 8;
  localparam int B_LIMIT = 127;
  localparam int THRESHOLD = 1600;  // 4 units at the scale of 400
  localparam logic [30:0] CHOP_SEED = 31'h2B6D1F35;

  // STATE
  logic signed [4:0] a_prev;        // A[n-1], within +/-8
  logic signed [7:0] b_prev;        // B[n-1], running sum of A
  logic signed [7:0] b_prev2;       // B[n-2]

  // CHOP SEQUENCE
  // PRBS31 (x^31 + x^28 + 1) advanced seven steps a cycle, one new bit for each comparator.
  // lfsr[0] is the newest bit, and every new bit comes from bits of earlier cycles.
  logic [30:0] lfsr, lfsr_next;
  logic [6:0]  chop_next;
  logic [6:0]  chop_applied;        // swaps of the sample that THERM holds

  for (genvar j = 0; j < 7; j++) begin : g_chop
    assign chop_next[j] = lfsr[30 - j] ^ lfsr[27 - j];
    assign lfsr_next[6 - j] = chop_next[j];
  end
  assign lfsr_next[30:7] = lfsr[23:0];

  // FLASH CODE
  // Every use of THERM sees the true decisions, the swap undone with the bits of its sample.
  logic [6:0] decisions;
  logic [2:0] ones;
  logic signed [4:0] v;

  assign decisions = therm ^ chop_applied;

  always_comb begin
    ones = 3'd0;
    for (int i = 0; i < 7; i++) ones = ones + {2'b00, decisions[i]};
    v = $signed({1'b0, ones, 1'b0}) - 5'sd7;
  end

  // TRI-LEVEL DECISION
  // Every term is scaled by 400 so that 1.3 A and 0.4225 B stay exact integers.
  logic signed [16:0] w400;
  logic signed [1:0]  d_raw, d;
  logic signed [5:0]  a_raw, a_next;
  logic signed [8:0]  b_sum;
  logic signed [7:0]  b_next;
  logic signed [5:0]  c;
  logic [3:0]         c_mag;
  logic               c_negative;

  assign c_negative = c[5];

  always_comb begin
    w400 = 17'sd400 * 17'(v) - 17'sd520 * 17'(a_prev) - 17'sd169 * 17'(b_prev2);
    if (w400 >= 17'(THRESHOLD))       d_raw = 2'sd1;
    else if (w400 < -17'(THRESHOLD))  d_raw = -2'sd1;
    else                              d_raw = 2'sd0;

    // A bound, so that |c| never exceeds 15 half units
    a_raw = 6'(a_prev) + 6'sd8 * 6'(d_raw) - 6'(v);
    if (a_raw > 6'(A_LIMIT))          d = d_raw - 2'sd1;
    else if (a_raw < -6'(A_LIMIT))    d = d_raw + 2'sd1;
    else                              d = d_raw;
    a_next = 6'(a_prev) + 6'sd8 * 6'(d) - 6'(v);

    b_sum = 9'(b_prev) + 9'(a_next);
    if (b_sum > 9'(B_LIMIT))          b_next = 8'(B_LIMIT);
    else if (b_sum < -9'(B_LIMIT))    b_next = -8'(B_LIMIT);
    else                              b_next = 8'(b_sum);

    c = -(a_next + 6'(a_prev));
  end

  assign c_mag = 4'(c_negative ? -c : c);

  // OUTER DECISION
  // Combinational from THERM and the state, which moves on the rising edge, so OUT settles
  // early in the high phase and holds until the next rising edge. dac_tri registers it on
  // the falling edge. Reset forces the zero level.
  assign out_p = rst_n & (d == 2'sd1);
  assign out_z = ~rst_n | (d == 2'sd0);
  assign out_n = rst_n & (d == -2'sd1);

  // STATE, RISING EDGE
  // THERM still holds the last code here, because the SR latches change only once the
  // StrongARMs resolve, about 2 to 4 ns later and earlier at fast and cold; the flow times
  // this hold from the edge itself. chop_applied takes the bits that the comparators sample
  // with at this edge, which THERM carries from then until the next rising edge. In between,
  // the decisions mix the new bits with the old THERM, and nothing registers them then.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_prev       <= '0;
      b_prev       <= '0;
      b_prev2      <= '0;
      chop_applied <= '0;
    end else begin
      a_prev       <= a_next[4:0];
      b_prev       <= b_next;
      b_prev2      <= b_prev;
      chop_applied <= chop;
    end
  end

  // INNER AND CORRECTION CONTROLS AND CHOP BITS, FALLING EDGE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inner_t <= 7'b0000111;
      corr_p  <= 4'b0000;
      corr_z  <= 4'b1111;
      corr_n  <= 4'b0000;
      code    <= 3'd3;
      chop    <= '0;
      lfsr    <= CHOP_SEED;
    end else begin
      inner_t <= decisions;
      corr_p  <= c_negative ? 4'b0000 : c_mag;
      corr_n  <= c_negative ? c_mag : 4'b0000;
      corr_z  <= ~c_mag;
      code    <= ones;
      chop    <= chop_next;
      lfsr    <= lfsr_next;
    end
  end

endmodule
