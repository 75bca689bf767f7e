// Pin vectors of the trim search for ngspice's d_cosim.
`timescale 100ns / 100ns

module fq_trim_sar_cosim (
  input  logic [9:0]  pins_in,   // code_in[5:0], cmp, tmode, trst_n, tclk
  output logic [14:0] pins_out   // valid, done, code_out[5:0], round, code[5:0]
);

  fq_trim_sar search (
    .tclk     (pins_in[0]),
    .trst_n   (pins_in[1]),
    .tmode    (pins_in[2]),
    .cmp      (pins_in[3]),
    .code_in  (pins_in[9:4]),
    .code     (pins_out[5:0]),
    .round    (pins_out[6]),
    .code_out (pins_out[12:7]),
    .done     (pins_out[13]),
    .valid    (pins_out[14])
  );

endmodule
