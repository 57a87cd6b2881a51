// Exhaustive functional check of one sel_weave cell against its truth table.
// The including test defines (in a header compiled before this file):
//   TB_CELL    cell module name            TB_NAME           the same, as a "string"
//   TB_NIN     number of inputs            TB_NOUT           number of outputs
//   TB_NVEC    number of vectors (2**NIN)  TB_VECFILE        "path" of the vector file
//   TB_PORTS   named port list connecting .pin(in[k]) / .pin(out[k])
//   TB_SETTLE  time to wait after each vector (longer than every specify delay)
// A vector line is the input bits (in[NIN-1] first) followed by the expected output
// bits (0, 1 or z), as $readmemb reads them.  Mismatches use !== so z and x count.
`timescale 1ns/1ps
module tb;
  reg  [`TB_NIN-1:0] in;
  wire [`TB_NOUT-1:0] out;
  reg  [`TB_NIN+`TB_NOUT-1:0] vec [0:`TB_NVEC-1];
  integer k, errors;

  `TB_CELL dut (`TB_PORTS);

  initial begin
    errors = 0;
    $readmemb(`TB_VECFILE, vec);
    for (k = 0; k < `TB_NVEC; k = k + 1) begin
      in = vec[k][`TB_NIN+`TB_NOUT-1:`TB_NOUT];
      #(`TB_SETTLE);
      if (out !== vec[k][`TB_NOUT-1:0]) begin
        errors = errors + 1;
        $display("MISMATCH %s in=%b out=%b expected=%b", `TB_NAME, in, out,
                 vec[k][`TB_NOUT-1:0]);
      end
    end
    if (errors == 0 && k == `TB_NVEC) $display("PASS %s %0d vectors", `TB_NAME, k);
    else $display("FAIL %s %0d errors", `TB_NAME, errors);
    $finish;
  end
endmodule
