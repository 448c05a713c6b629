/* Yosys-style gate netlist for the converter tests */

module small(clk, rst_n, d, q, qb, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  output qb;
  wire qb;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire \store.q ;
  sg13g2_nand2_1 _2_ (
    .B(d[0]),
    .A(d[1]),
    .Y(_0_)
  );
  (* keep *)
  sg13g2_dfrbpq_1 _3_ (
    .RESET_B(rst_n),
    .D(_0_),
    .CLK(clk),
    .Q(\store.q )
  );
  sg13g2_inv_1 _4_ (
    .Y(qb),
    .A(\store.q )
  );
  sg13g2_nor2b_1 _5_ (
    .B_N(_1_),
    .A(d[1]),
    .Y(y)
  );
  assign q = \store.q ;
  assign _1_ = 1'b1;
endmodule
