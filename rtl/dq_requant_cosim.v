// Packs the requantizer ports into one input and one output vector for d_cosim.
module dq_requant_cosim (
  input  wire [8:0]  in,    // {rst_n, therm[6:0], clk}
  output wire [31:0] out    // {chop, inner_t, out_p, out_z, out_n, corr_p, corr_z, corr_n, code}
);

  dq_requant core (
    .clk     (in[0]),
    .rst_n   (in[8]),
    .therm   (in[7:1]),
    .chop    (out[31:25]),
    .inner_t (out[24:18]),
    .out_p   (out[17]),
    .out_z   (out[16]),
    .out_n   (out[15]),
    .corr_p  (out[14:11]),
    .corr_z  (out[10:7]),
    .corr_n  (out[6:3]),
    .code    (out[2:0])
  );

endmodule
