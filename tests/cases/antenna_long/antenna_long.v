// A planted long net for the antenna repair (tests/checks/antenna_block.py): port a enters on the
// left edge of a wide, low core and reaches one gate far from it, with no port buffer in between.
module antenna_long (a, b, y);
  input a, b;
  output y;
  assign y = ~(a & b);
endmodule
