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
  logic       valid;

  real threshold;                // pad current in DAC steps
  int  failures = 0;
  int  unknown_outputs = 0;

  fq_trim_sar dut (.*);

  // COMPARATOR MODEL
  // The test copy carries the code plus half a step when the rounding leg is on. The
  // comparator is powered down outside test mode, where it holds cmp low, and reads
  // correctly only WAKE after tmode rises. The inertial rise delay drops a shorter pulse.
  localparam real WAKE = 4200.0;
  typedef enum {WORKING, STUCK_HIGH, STUCK_LOW} comparator_state_t;
  comparator_state_t comparator = WORKING;
  logic awake;

  assign #(WAKE, 0) awake = tmode;
  always_comb
    case (comparator)
      STUCK_HIGH: cmp = 1'b1;
      STUCK_LOW:  cmp = 1'b0;
      default:    cmp = awake && ((real'(code) + (round ? 0.5 : 0.0)) > threshold);
    endcase

  always #(PERIOD / 2) tclk = !tclk;

  task automatic check_known(input string where);
    // a reduction is unknown when any bit is x or z
    if ((^{code, round, code_out, done, valid}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s: code=%b round=%b code_out=%b done=%b valid=%b", where, code,
               round, code_out, done, valid);
    end
  endtask

  // valid must stay low until done and then take the expected level.
  task automatic check_valid(input string where, input logic expected);
    if (valid !== (done && expected)) begin
      failures++;
      $display("%s: valid=%b with done=%b, expected %b at done", where, valid, done, expected);
    end
  endtask

  task automatic expect_code(input string name, input logic [5:0] found, input logic [5:0] expected);
    if (found !== expected) begin
      failures++;
      $display("%s: found %0d, expected %0d", name, found, expected);
    end
  endtask

  task automatic search(input real target, input logic expect_valid, output logic [5:0] result);
    threshold = target;
    @(negedge tclk) trst_n = 1'b0;
    @(negedge tclk) begin
      trst_n = 1'b1;
      tmode = 1'b1;
    end
    // The rounding leg stays off until done, then turns on while still in test mode.
    repeat (7) @(negedge tclk) begin
      check_known("during the search");
      check_valid($sformatf("threshold %0.2f", target), expect_valid);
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
    if (code_out !== result || valid !== expect_valid) begin
      failures++;
      $display("threshold %0.2f: result or valid moved after done", target);
    end
    tmode = 1'b0;
  endtask

  logic [5:0] result;
  real        fractions[3] = '{0.1, 0.5, 0.9};  // places of the threshold inside a step
  int         drop_edges[3] = '{1, 3, 6};        // edges of a search after which tmode falls
  real        reentry_targets[2] = '{28.5, 63.5};
  logic       reentry_valid[2] = '{1'b1, 1'b0};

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
    // Codes 0 and 63 are reached only with cmp reading one way throughout, so they end with
    // valid low, as a missing pad current does.
    for (int step = 0; step < 64; step++) begin
      foreach (fractions[index]) begin
        search(step + fractions[index], step != 0 && step != 63, result);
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

    // COMPARATOR THAT NEVER CHANGES
    // With no pad current every trial reads the copy above the pad. A stuck comparator reads
    // one way too, and either search must end with done high and valid low.
    search(-1.0, 1'b0, result);
    expect_code("no pad current", result, 6'd0);
    comparator = STUCK_HIGH;
    search(28.5, 1'b0, result);
    expect_code("cmp stuck high", result, 6'd0);
    comparator = STUCK_LOW;
    search(28.5, 1'b0, result);
    expect_code("cmp stuck low", result, 6'd63);
    comparator = WORKING;
    @(negedge tclk);

    // TEST MODE WITHOUT RESET
    // A second test-mode entry without trst_n keeps the result and its valid level, even
    // where the comparator would now read otherwise.
    foreach (reentry_targets[index]) begin
      search(reentry_targets[index], reentry_valid[index], result);
      @(negedge tclk);
      threshold = 40.5;
      tmode = 1'b1;
      repeat (3) @(negedge tclk);
      check_known("test mode again without reset");
      if (code !== result || !done || valid !== reentry_valid[index]) begin
        failures++;
        $display("test mode again without reset: code=%0d done=%b valid=%b, expected %0d and %b",
                 code, done, valid, result, reentry_valid[index]);
      end
      tmode = 1'b0;
      @(negedge tclk);
    end

    // READINGS CLEARED ON RESTART
    // cmp reads high at the second edge and low at the third, then tmode drops and the pad
    // current is lost. The restart must forget both readings. tmode returns 1 us before an
    // edge, so the comparator is still asleep and low at the edge that loads bit 5, which
    // must not count as a reading either.
    threshold = 28.5;
    @(negedge tclk) trst_n = 1'b0;
    @(negedge tclk) begin
      trst_n = 1'b1;
      tmode = 1'b1;
    end
    repeat (3) @(posedge tclk);
    #(PERIOD / 10) begin
      tmode = 1'b0;
      threshold = -1.0;
    end
    #(PERIOD * 8 / 10) tmode = 1'b1;
    repeat (7) @(negedge tclk) begin
      check_known("after a restart without pad current");
      check_valid("restart without pad current", 1'b0);
    end
    if (!done || code_out !== 6'd0) begin
      failures++;
      $display("restart without pad current: found %0d with done=%b, expected 0", code_out,
               done);
    end
    tmode = 1'b0;
    @(negedge tclk);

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
      repeat (7) @(negedge tclk) begin
        check_known("after a return to test mode");
        check_valid($sformatf("tmode left after edge %0d", drop_edges[index]), 1'b1);
      end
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
