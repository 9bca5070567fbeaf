// ==============================================================================
// tiny_gates.v : gate netlist with a known SPICE answer
// ==============================================================================

// Source of tiny_gates.json (make logic-case). Pins are listed out of the
// kit's port order on purpose.
module tiny_gates(a, b, y, z);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  output [1:0] y;
  wire [1:0] y;
  output z;
  wire z;
  wire \mid.net[0] ;
  wire _6_;
  wire _7_;

  sky130_fd_sc_hd__a21oi_1 _1_ (
    .Y(\mid.net[0] ),
    .B1(b[0]),
    .A2(b[1]),
    .A1(a)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .Y(y[0]),
    .A(\mid.net[0] )
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .B(\mid.net[0] ),
    .A(b[1]),
    .Y(_6_)
  );
  sky130_fd_sc_hd__buf_1 _4_ (
    .X(y[1]),
    .A(_6_)
  );
  sky130_fd_sc_hd__inv_1 _5_ (
    .A(_6_),
    .Y(_7_)
  );
  assign z = _7_;
endmodule
