// Testbench of the real-number model: drives the input and writes the flash codes.
module model_tb;

  localparam real PI = 3.14159265358979;

  logic tick = 0;
  logic record = 0;
  real  vin = 0.0;
  real  t, dt, peak_x1, peak_y, y_sampled;
  int   code;
  logic saturated;

  dqdsm_model modulator (
    .tick(tick), .record(record), .vin(vin), .t(t), .dt(dt), .code(code),
    .peak_x1(peak_x1), .peak_y(peak_y), .y_sampled(y_sampled), .saturated(saturated)
  );

  int    codes, settle, file, trace;
  real   amplitude, frequency, dc;
  string out_path, trace_path;

  // One substep, with the input taken at its middle. Simulation time only orders
  // the events here, the model keeps its own analog time.
  task automatic substep();
    vin = dc + amplitude * $sin(2.0 * PI * frequency * (t + 0.5 * dt));
    tick = 1;
    #1;
    tick = 0;
    #1;
  endtask

  initial begin
    if (!$value$plusargs("codes=%d", codes)) codes = 16384;
    if (!$value$plusargs("settle=%d", settle)) settle = 64;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE given");
    if (codes < 1 || settle < 8) $fatal(1, "need at least 1 code and 8 settling cycles");

    #1;
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", out_path);
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cannot write %s", trace_path);
    end

    for (int n = 0; n < settle + codes; n++) begin
      record = n >= settle;
      for (int k = 0; k < modulator.SUBSTEPS; k++) begin
        substep();
        if (k == 0 && record) $fdisplay(file, "%0d", code);

        // Trace of each sample as the requantizer sees it, once THERM has moved: the flash
        // input, the chop bits that it undoes and the decisions that it takes.
        if (k == 1 && record && trace != 0)
          $fdisplay(trace, "%.9e %b %b", y_sampled, modulator.requant.chop_applied, modulator.requant.decisions);
      end
    end
    $fclose(file);
    if (trace != 0) $fclose(trace);

    $display("peak_x1 = %.6f", peak_x1);
    $display("peak_y = %.6f", peak_y);
    $display("requant_saturated = %0d", saturated);
    $finish;
  end

endmodule
