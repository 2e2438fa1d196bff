// inv_chain: 24 minirail__inv_1 in series between port a and port y (y = a).
// Structural netlist; (* keep *) stops Yosys from removing the cells.
module inv_chain (input wire a, output wire y);
  wire [24:0] n;
  assign n[0] = a;
  assign y = n[24];
  genvar i;
  generate
    for (i = 0; i < 24; i = i + 1) begin : g
      (* keep *) minirail__inv_1 u (.A(n[i]), .Y(n[i+1]));
    end
  endgenerate
endmodule
