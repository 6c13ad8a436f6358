// Drives the requantizer with DC, sine and square-wave overload codes and checks its invariants.
`timescale 1ns/1ps
module requant_selfcheck;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic [6:0] therm = 7'b0001111;
  logic [6:0] chop;
  logic [6:0] inner_t;
  logic out_p, out_z, out_n;
  logic [3:0] corr_p, corr_z, corr_n;
  logic [2:0] code;

  dq_requant dut (.*);

  always #15.625 clk = ~clk;

  int case_codes[$];
  string case_file = "tests/cases/requant_overload_codes.txt";

  // codes of a case file, lines starting with # skipped
  task automatic read_case(input string path);
    int handle, status, code, character;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("requantizer self-check: 0 passed, 1 failed (cannot open %s)", path);
      $finish;
    end
    character = $fgetc(handle);
    while (character != -1) begin
      if (character == "#") begin
        while (character != -1 && character != 10) character = $fgetc(handle);
      end else if (character == "-" || (character >= "0" && character <= "9")) begin
        status = $ungetc(character, handle);
        status = $fscanf(handle, "%d", code);
        if (status != 1 || code % 2 == 0 || code > 7 || code < -7) begin
          $display("requantizer self-check: 0 passed, 1 failed (no odd flash code within 7 in %s)", path);
          $finish;
        end
        case_codes.push_back(code);
      end else if (character != " " && character != 10 && character != 13 && character != 9) begin
        $display("requantizer self-check: 0 passed, 1 failed (stray character in %s)", path);
        $finish;
      end
      character = $fgetc(handle);
    end
    $fclose(handle);
    if (case_codes.size() == 0) begin
      $display("requantizer self-check: 0 passed, 1 failed (no codes in %s)", path);
      $finish;
    end
  endtask

  int cycles = 0;
  int failures = 0;
  int a_before = 0;
  int peak_a = 0;
  int peak_b = 0;
  int peak_corr = 0;

  function automatic logic [6:0] therm_of(input int v);
    int ones = (v + 7) / 2;
    return 7'((1 << ones) - 1);
  endfunction

  function automatic int odd_code(input real x);
    int v = 2 * $rtoi($floor(x / 2.0)) + 1;
    if (v > 7) v = 7;
    if (v < -7) v = -7;
    return v;
  endfunction

  // FLASH
  // The comparators sample the held code at the rising edge with the chop bits presented then,
  // and THERM follows 3 ns later with each bit swapped by its chop bit.
  int level = 1;
  int sample = 1;
  logic [6:0] swap = '0;

  always @(posedge clk) begin
    sample = level;
    swap = chop;
    #3 therm = therm_of(sample) ^ swap;
  end

  // CHECKS AFTER EACH FALLING EDGE
  always @(negedge clk) begin
    #1;
    if (rst_n) begin
      int a_now, b_now, corr_half, onehot;
      if (code !== 3'((sample + 7) / 2) || inner_t !== therm_of(sample)) begin
        failures++;
        $display("FAIL cycle %0d: code %0d, inner_t %b at v %0d", cycles, code, inner_t, sample);
      end
      // A[n] and B[n] are registered at the next rising edge, so they are read before the register
      a_now = int'(dut.a_next);
      b_now = int'(dut.b_next);
      corr_half = 0;
      for (int j = 0; j < 4; j++) begin
        corr_half += (int'(corr_p[j]) - int'(corr_n[j])) << j;
        if (corr_p[j] + corr_z[j] + corr_n[j] != 1) begin
          failures++;
          $display("FAIL cycle %0d: correction element %0d not one-hot", cycles, j);
        end
      end
      onehot = out_p + out_z + out_n;
      // the correction DAC counts in half units, so this is 2c + A[n] + A[n-1] in units
      if (corr_half + a_now + a_before != 0 || onehot != 1) begin
        failures++;
        $display("FAIL cycle %0d: A %0d, A before %0d, correction %0d half units, outer one-hot %0d",
                 cycles, a_now, a_before, corr_half, onehot);
      end
      if (b_now >= 127 || b_now <= -127 || a_now > 8 || a_now < -8) begin
        failures++;
        $display("FAIL cycle %0d: state at its limit, A %0d, B %0d", cycles, a_now, b_now);
      end
      if ((a_now < 0 ? -a_now : a_now) > peak_a) peak_a = a_now < 0 ? -a_now : a_now;
      if ((b_now < 0 ? -b_now : b_now) > peak_b) peak_b = b_now < 0 ? -b_now : b_now;
      if ((corr_half < 0 ? -corr_half : corr_half) > peak_corr) peak_corr = corr_half < 0 ? -corr_half : corr_half;
      a_before = a_now;
      cycles++;
    end
  end

  // one flash code a cycle, set clear of the flash's edges
  task automatic apply(input int v);
    level = v;
    @(posedge clk);
    #1;
  endtask

  task automatic restart;
    @(posedge clk);
    #3 rst_n = 1'b0;
    a_before = 0;
    @(posedge clk);
    #3 rst_n = 1'b1;
  endtask

  // hold the first code of a sequence through reset
  task automatic restart_at(input int v);
    level = v;
    restart();
  endtask

  // SEQUENCES
  initial begin
    restart();

    for (int v = -7; v <= 7; v += 2)
      repeat (200) apply(v);

    for (int period = 2; period <= 80; period++) begin
      for (int k = 0; k < 6 * period; k++) apply((k % period) < period / 2 ? 7 : -7);
    end

    restart();
    for (int period = 2; period <= 80; period++) begin
      for (int k = 0; k < 4 * period; k++)
        apply(odd_code(7.9 * $sin(6.283185307 * k / period)));
    end

    void'($value$plusargs("case=%s", case_file));
    read_case(case_file);
    restart_at(case_codes[0]);
    foreach (case_codes[i]) apply(case_codes[i]);

    repeat (2) @(posedge clk);
    $display("cycles %0d, peak |A| %0d, peak |B| %0d, peak |c| %0d half units", cycles, peak_a, peak_b, peak_corr);
    if (failures == 0) $display("requantizer self-check: 1 passed, 0 failed");
    else $display("requantizer self-check: 0 passed, 1 failed (%0d bad cycles)", failures);
    $finish;
  end

endmodule
