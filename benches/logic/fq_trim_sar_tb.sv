// Self-checking testbench of the trim search against a reference of the rounded result.
`timescale 1ns / 1ps

module fq_trim_sar_tb;

  localparam real PERIOD = 10000.0;  // 100 kHz tester clock

  logic       tclk = 1'b0;
  logic       trst_n;          // unknown at power-up, then asserted
  logic       tmode = 1'b0;
  logic       cmp;
  logic [5:0] code_in = 6'd0;
  logic [5:0] code;
  logic       round;
  logic [5:0] code_out;
  logic       done;

  real threshold;                // pad current in DAC steps
  int  failures = 0;
  int  unknown_outputs = 0;

  fq_trim_sar dut (.*);

  // COMPARATOR MODEL
  // The test copy carries the code plus half a step when the rounding leg is on. The
  // comparator is powered down outside test mode, where it holds cmp low, and reads
  // correctly only WAKE after tmode rises. The inertial rise delay drops a shorter pulse.
  localparam real WAKE = 4200.0;
  logic awake;

  assign #(WAKE, 0) awake = tmode;
  always_comb cmp = awake && ((real'(code) + (round ? 0.5 : 0.0)) > threshold);

  always #(PERIOD / 2) tclk = !tclk;

  task automatic check_known(input string where);
    // a reduction is unknown when any bit is x or z
    if ((^{code, round, code_out, done}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s: code=%b round=%b code_out=%b done=%b", where, code, round,
               code_out, done);
    end
  endtask

  task automatic search(input real target, output logic [5:0] result);
    threshold = target;
    @(negedge tclk) trst_n = 1'b0;
    @(negedge tclk) begin
      trst_n = 1'b1;
      tmode = 1'b1;
    end
    // The rounding leg stays off until done, then turns on while still in test mode.
    repeat (7) @(negedge tclk) begin
      check_known("during the search");
      if (round !== done) begin
        failures++;
        $display("threshold %0.2f: round=%b with done=%b in test mode", target, round, done);
      end
    end
    if (!done) begin
      failures++;
      $display("threshold %0.2f: done low after seven periods", target);
    end
    result = code_out;
    repeat (2) @(negedge tclk);
    if (code_out !== result) begin
      failures++;
      $display("threshold %0.2f: result moved after done", target);
    end
    tmode = 1'b0;
  endtask

  logic [5:0] result;
  real        fractions[3] = '{0.1, 0.5, 0.9};  // places of the threshold inside a step
  int         drop_edges[3] = '{1, 3, 6};        // edges of a search after which tmode falls

  // RESET
  initial begin
    threshold = 31.5;
    trst_n = 1'b0;
    #(PERIOD / 4);
    check_known("in reset");
    @(negedge tclk) trst_n = 1'b1;
    check_known("after reset, normal mode");
    if (code !== code_in || round !== 1'b1) begin
      failures++;
      $display("normal mode after reset: code=%b round=%b", code, round);
    end

    // SEARCH OVER EVERY STEP
    for (int step = 0; step < 64; step++) begin
      foreach (fractions[index]) begin
        search(step + fractions[index], result);
        if (result != step) begin
          failures++;
          $display("threshold %0.2f: found %0d, expected %0d", step + fractions[index], result, step);
        end

        // normal mode with the found code loaded, rounding leg on
        code_in = result;
        @(negedge tclk);
        check_known("normal mode");
        if (code !== result || round !== 1'b1) begin
          failures++;
          $display("threshold %0.2f: normal mode code=%0d round=%b", step + fractions[index], code,
                   round);
        end
        if ((real'(code) + 0.5 - threshold) > 0.5 || (threshold - real'(code) - 0.5) > 0.5) begin
          failures++;
          $display("threshold %0.2f: rounded result %0.1f off by more than half a step",
                   threshold, real'(code) + 0.5);
        end
      end
    end

    // TEST MODE WITHOUT RESET
    // A second test-mode entry without trst_n keeps the result.
    tmode = 1'b1;
    repeat (3) @(negedge tclk);
    if (code !== result || !done) begin
      failures++;
      $display("test mode again without reset: code=%0d done=%b", code, done);
    end
    tmode = 1'b0;

    // TEST MODE LEFT DURING A SEARCH
    // tmode falls 1 us after an edge and returns 1 us before the next, so no edge sees it
    // low. The search must start over and still end on the right code.
    foreach (drop_edges[index]) begin
      threshold = 28.5;
      @(negedge tclk) trst_n = 1'b0;
      @(negedge tclk) begin
        trst_n = 1'b1;
        tmode = 1'b1;
      end
      repeat (drop_edges[index]) @(posedge tclk);
      #(PERIOD / 10) tmode = 1'b0;
      #(PERIOD * 8 / 10) tmode = 1'b1;
      repeat (7) @(negedge tclk) check_known("after a return to test mode");
      if (!done || code_out !== 6'd28) begin
        failures++;
        $display("tmode left after edge %0d: found %0d with done=%b, expected 28",
                 drop_edges[index], code_out, done);
      end
      tmode = 1'b0;
      code_in = code_out;
      @(negedge tclk);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
