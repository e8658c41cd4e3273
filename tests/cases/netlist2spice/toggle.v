/* two-cell toggle with a bus port, an alias and a constant */
module toggle(clk, rst_n, sel, q);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] sel;
  wire [1:0] sel;
  output q;
  wire q;
  wire _0_;
  wire state;
  lib__nand2_1 _1_ (
    .Y(_0_),
    .B(sel[1]),
    .A(state)
  );
  lib__dfrtn_1 _2_ (
    .Q(state),
    .CLK_N(clk),
    .D(_0_),
    .RESET_B(1'b1)
  );
  assign q = state;
endmodule
