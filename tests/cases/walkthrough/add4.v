// add4: the walkthrough's tiny combinational block (tests/checks/walkthrough.py follows README.md's
// walkthrough on it): a 4-bit adder with carry in and out, and an all-zero flag.
module add4 (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       ci,
  output wire [3:0] s,
  output wire       co,
  output wire       z
);
  assign {co, s} = a + b + ci;
  assign z = ~|s;
endmodule
