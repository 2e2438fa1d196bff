// dff1: a registered top, which flow/new_block.sh must refuse (the library has no flip-flop yet);
// tests/checks/walkthrough.py's bad input.
module dff1 (input wire clk, input wire d, output reg q);
  always @(posedge clk) q <= d;
endmodule
