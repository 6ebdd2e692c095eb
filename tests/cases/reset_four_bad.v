/* test case: reset_good.v with four registers of four kinds that are not reset: state_q[0] with
   its reset pin tied by a literal (Yosys's form), state_q[1] by a tie cell (the stock flow's
   form) through an assign, hold_q from a latch with no reset pin, gated_q from a NAND of the
   reset and data (logic, not a reset source); and one reset flop */
module top(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire \u_sync.q1 ;
  wire rst_clk_n;
  wire rst_alias;
  wire rst_buf;
  wire rst_inv;
  wire rst_inv2;
  wire gclk;
  wire [1:0] \u_reg.data_q ;
  sg13g2_dfrbpq_1 \u_sync.q1$_DFF_PN0_  (
    .CLK(clk),
    .D(1'b1),
    .Q(\u_sync.q1 ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \u_sync.rst_no$_DFF_PN0_  (
    .CLK(clk),
    .D(\u_sync.q1 ),
    .Q(rst_clk_n),
    .RESET_B(rst_n)
  );
  assign rst_alias = rst_clk_n;
  sg13g2_buf_4 _1_ (
    .A(rst_alias),
    .X(rst_buf)
  );
  sg13g2_inv_1 _2_ (
    .A(rst_buf),
    .Y(rst_inv)
  );
  sg13g2_inv_1 _3_ (
    .A(rst_inv),
    .Y(rst_inv2)
  );
  sg13g2_lgcp_1 _4_ (
    .CLK(clk),
    .GATE(d[0]),
    .GCLK(gclk)
  );
  sg13g2_dfrbpq_1 \u_reg.data_q[0]$_DFF_PN0_  (
    .CLK(gclk),
    .D(d[0]),
    .Q(\u_reg.data_q [0]),
    .RESET_B(rst_buf)
  );
  sg13g2_dfrbpq_1 \u_reg.data_q[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(d[1]),
    .Q(\u_reg.data_q [1]),
    .RESET_B(rst_inv2)
  );
  wire [1:0] \u_seq.state_q ;
  wire tie_one;
  wire tie_alias;
  wire hold_q;
  wire gated_rst;
  wire gated_q;
  sg13g2_dfrbpq_1 \u_seq.state_q[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(d[0]),
    .Q(\u_seq.state_q [0]),
    .RESET_B(1'h1)
  );
  sg13g2_tiehi _5_ (
    .L_HI(tie_one)
  );
  assign tie_alias = tie_one;
  sg13g2_dfrbpq_1 \u_seq.state_q[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(d[1]),
    .Q(\u_seq.state_q [1]),
    .RESET_B(tie_alias)
  );
  sg13g2_dlhq_1 _6_ (
    .D(d[0]),
    .GATE(clk),
    .Q(hold_q)
  );
  sg13g2_nand2_1 _7_ (
    .A(rst_buf),
    .B(d[1]),
    .Y(gated_rst)
  );
  sg13g2_dfrbpq_1 _8_ (
    .CLK(clk),
    .D(d[1]),
    .Q(gated_q),
    .RESET_B(gated_rst)
  );
  assign q = { \u_reg.data_q [1], \u_reg.data_q [0] };
endmodule
