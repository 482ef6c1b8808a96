/* Hand-written kit-cell netlist in the form that Yosys writes */

module small(q, sel, clk, rst_n, d);
  output [1:0] q;
  wire [1:0] q;
  input sel;
  wire sel;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  wire _0_;
  wire \held[0] ;
  sg13g2_mux2_1 _1_ (
    .A0(d[0]),
    .A1(d[1]),
    .S(sel),
    .X(_0_)
  );
  sg13g2_dfrbp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\held[0] ),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _3_ (
    .A(\held[0] ),
    .Y(q[1])
  );
  sg13g2_buf_1 _4_ (
    .A(\held[0] ),
    .X(q[0])
  );
endmodule
