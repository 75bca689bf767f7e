// Successive-approximation trim search of the master current, clocked by the tester.
`timescale 100ns / 100ns

module fq_trim_sar (
  input  logic       tclk,
  input  logic       trst_n,
  input  logic       tmode,
  input  logic       cmp,       // high when the test copy is above the pad current
  input  logic [5:0] code_in,   // configuration register, normal mode
  output logic [5:0] code,      // to the DAC legs
  output logic       round,     // half-unit leg
  output logic [5:0] code_out,
  output logic       done,
  output logic       valid      // done, with cmp read both high and low
);

  logic [5:0] trial;
  logic [5:0] probe;            // bit under test, one-hot; zero before the start
  logic       restart;
  logic       read_high;        // cmp high at some trial
  logic       read_low;         // cmp low at some trial

  // RESTART
  // Test mode left before done clears the search at once, without a clock, because the
  // tester can drop and raise tmode between two tclk edges. The first edge after any
  // entry then only loads bit 5, and the powered-down comparator has a period to wake up.
  assign restart = !trst_n || (!tmode && !done);

  // SEARCH
  // cmp is sampled without a synchroniser: it has had a whole tclk period to
  // settle since the last DAC change, and a second stage would cost a period per bit.
  always_ff @(posedge tclk or posedge restart) begin
    if (restart) begin
      trial     <= '0;
      probe     <= '0;
      read_high <= 1'b0;
      read_low  <= 1'b0;
    end else if (tmode && !done) begin
      if (probe == '0) begin
        trial <= 6'b100000;
        probe <= 6'b100000;
      end else begin
        trial     <= (cmp ? (trial & ~probe) : trial) | (probe >> 1);
        probe     <= probe >> 1;
        read_high <= read_high || cmp;
        read_low  <= read_low || !cmp;
      end
    end
  end

  always_ff @(posedge tclk or negedge trst_n) begin
    if (!trst_n)
      done <= 1'b0;
    else if (tmode && !done && probe != '0)
      done <= probe[0];
  end

  // CODE MUX
  // The half-unit leg turns on as soon as the search is done, while the tester still holds
  // settle high, so leaving test mode does not move the master and the gate line needs no
  // second settle.
  assign code     = tmode ? trial : code_in;
  assign round    = !tmode || done;
  assign code_out = trial;

  // RESULT CHECK
  // A search whose trials all read the same way ends at code 0 or 63, as it does with no pad
  // current or a comparator that never wakes. A working search never gets there, so such a
  // result is flagged by leaving valid low.
  assign valid = done && read_high && read_low;

endmodule
