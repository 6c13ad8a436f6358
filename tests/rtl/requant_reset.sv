// Counts unknown, floating or wrong output bits of dq_requant in and after reset.
`timescale 1ns/1ps
module requant_reset;

  localparam real HALF = 15.625;
  localparam int BITS = 32;
  localparam logic [BITS-1:0] RESET_VALUE = {7'b0000000, 7'b0000111, 3'b010, 4'b0000, 4'b1111, 4'b0000, 3'd3};
  localparam int WORDS = 16;

  logic clk = 1'b0;
  logic rst_n;                       // unknown until the supply is up
  logic [6:0] therm = 7'bxxxxxxx;
  logic [6:0] chop;
  logic [6:0] inner_t;
  logic out_p, out_z, out_n;
  logic [3:0] corr_p, corr_z, corr_n;
  logic [2:0] code;

  dq_requant dut (.*);

  int unknowns = 0;
  int checks = 0;

  function automatic logic [BITS-1:0] outputs();
    return {chop, inner_t, out_p, out_z, out_n, corr_p, corr_z, corr_n, code};
  endfunction

  function automatic string bit_name(input int index);
    if (index >= 25) return $sformatf("chop[%0d]", index - 25);
    if (index >= 18) return $sformatf("inner_t[%0d]", index - 18);
    if (index == 17) return "out_p";
    if (index == 16) return "out_z";
    if (index == 15) return "out_n";
    if (index >= 11) return $sformatf("corr_p[%0d]", index - 11);
    if (index >= 7) return $sformatf("corr_z[%0d]", index - 7);
    if (index >= 3) return $sformatf("corr_n[%0d]", index - 3);
    return $sformatf("code[%0d]", index);
  endfunction

  // CHOP WORDS OF THE TWIN
  // The sequence restarts from the seed at every release, the first word on the first falling edge.
  logic [6:0] words [WORDS];
  logic [6:0] chop_expected = '0;
  int word_index = 0;

  task automatic read_words();
    string path;
    int handle, status;
    if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words file of the twin's chop words");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", path);
    for (int k = 0; k < WORDS; k++) begin
      status = $fscanf(handle, "%b\n", words[k]);
      if (status != 1 || $isunknown(words[k])) $fatal(1, "garbled word %0d in %s", k + 1, path);
    end
    $fclose(handle);
  endtask

  always @(rst_n) begin
    if (rst_n !== 1'b1) begin
      chop_expected = '0;
      word_index = 0;
    end
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (word_index == WORDS) $fatal(1, "more than %0d falling edges after a release", WORDS);
      chop_expected = words[word_index];
      word_index++;
    end
  end

  // Every bit must be 0 or 1, and in reset it must hold its reset value, so a wrong reset
  // value is counted here as well. Out of reset the chop bits must follow the twin's words.
  task automatic check(input string when, input bit in_reset);
    logic [BITS-1:0] now;
    now = outputs();
    checks++;
    for (int i = 0; i < BITS; i++) begin
      if (now[i] !== 1'b0 && now[i] !== 1'b1) begin
        unknowns++;
        $display("%s: %s is %b", when, bit_name(i), now[i]);
      end else if (in_reset && now[i] !== RESET_VALUE[i]) begin
        unknowns++;
        $display("%s: %s is %b, reset value %b", when, bit_name(i), now[i], RESET_VALUE[i]);
      end else if (!in_reset && i >= 25 && now[i] !== chop_expected[i - 25]) begin
        unknowns++;
        $display("%s: %s is %b, twin's word %0d is %b", when, bit_name(i), now[i], word_index,
                 chop_expected);
      end
    end
  endtask

  function automatic logic [6:0] therm_of(input int v);
    return 7'((1 << ((v + 7) / 2)) - 1);
  endfunction

  // clock edges by hand, a check after each
  task automatic edges(input int count, input string when, input bit in_reset);
    for (int k = 0; k < count; k++) begin
      #(HALF) clk = ~clk;
      #1 check($sformatf("%s, edge %0d", when, k + 1), in_reset);
    end
  endtask

  // a few clocks of flash codes, THERM 1.3 ns after each rising edge
  task automatic run_codes(input int count, input string when);
    for (int k = 0; k < count; k++) begin
      if (clk) begin
        #(HALF) clk = 1'b0;
        #1 check($sformatf("%s, cycle %0d low", when, k + 1), 1'b0);
        #(HALF - 1) ;
      end
      clk = 1'b1;
      #1.3 therm = therm_of(2 * ((k * 5) % 8) - 7);
      #1 check($sformatf("%s, cycle %0d high", when, k + 1), 1'b0);
      #(HALF - 2.3) clk = 1'b0;
      #1 check($sformatf("%s, cycle %0d low", when, k + 1), 1'b0);
      #(HALF - 1) ;
    end
  endtask

  initial begin
    read_words();

    // POWER-UP, THERM UNKNOWN, CLOCK LOW
    #1 rst_n = 1'b0;
    #1 check("power-up, clock low, therm x", 1'b1);

    // CLOCK RUNNING IN RESET, THERM UNKNOWN, THEN FLOATING, THEN VALID
    edges(4, "in reset, therm x", 1'b1);
    therm = 7'bzzzzzzz;
    #1 check("in reset, therm z", 1'b1);
    edges(3, "in reset, therm z", 1'b1);
    therm = 7'b0001111;
    edges(2, "in reset, therm valid", 1'b1);

    // RELEASE WITH THE CLOCK HIGH
    #2 rst_n = 1'b1;
    #1 check("released, clock high", 1'b0);
    run_codes(6, "after release with the clock high");

    // RESET IN THE HIGH PHASE, CLOCK STOPPED HIGH
    clk = 1'b1;
    #3 rst_n = 1'b0;
    #1 check("reset in the high phase", 1'b1);
    therm = 7'bxxxxxxx;
    #1 check("reset in the high phase, therm x", 1'b1);
    edges(4, "reset from the high phase, therm x", 1'b1);

    // RELEASE WITH THE CLOCK LOW
    therm = 7'b0000001;
    clk = 1'b0;
    #5 rst_n = 1'b1;
    #1 check("released, clock low", 1'b0);
    run_codes(6, "after release with the clock low");

    // RESET IN THE LOW PHASE
    #3 rst_n = 1'b0;
    #1 check("reset in the low phase", 1'b1);
    therm = 7'b1111111;
    edges(2, "reset from the low phase, therm full scale", 1'b1);
    #2 rst_n = 1'b1;
    run_codes(4, "after the last release");

    $display("%0d checks of %0d output bits", checks, BITS);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
