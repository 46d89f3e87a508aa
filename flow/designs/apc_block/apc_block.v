// apc_block: a small structural block of apc_sg13g2 cells that uses every cell
// (inverters and buffers 1x/2x/4x, the tapless inverter and buffer, tie-high and
// tie-low, the TSPC divider cells, the static flip-flop and 2/3 cell, the NOR2 and the 14/15
// feedback gate); apc_tap and apc_fill_* are inserted by the flow. (The hard macro
// apc_div1415 is a design of its own: flow/designs/apc_div1415.)
// Chains of stages run from the input ports to the output ports; the ties drive
// outputs of their own; clk drives a divider chain.
module apc_block (a, clk, y, hi, lo, div, mod);
  input  [3:0] a;
  input  clk;
  output [7:0] y;
  output hi, lo, div, mod;

  wire [3:0] c0, c1, c2, c3, c4, c5;

  // y[0] = !a[0]: inverters 1x, 2x, 4x
  apc_inv_1 u0_0 (.A(a[0]),  .Y(c0[0]));
  apc_inv_2 u0_1 (.A(c0[0]), .Y(c0[1]));
  apc_inv_4 u0_2 (.A(c0[1]), .Y(y[0]));

  // y[1] = a[1]: buffers 1x, 2x, 4x
  apc_buf_1 u1_0 (.A(a[1]),  .Y(c1[0]));
  apc_buf_2 u1_1 (.A(c1[0]), .Y(c1[1]));
  apc_buf_4 u1_2 (.A(c1[1]), .Y(y[1]));

  // y[2] = a[2]: tapless cells only
  apc_inv_1_tapless u2_0 (.A(a[2]),  .Y(c2[0]));
  apc_buf_1_tapless u2_1 (.A(c2[0]), .Y(c2[1]));
  apc_inv_1_tapless u2_2 (.A(c2[1]), .Y(c2[2]));
  apc_buf_1_tapless u2_3 (.A(c2[2]), .Y(y[2]));

  // y[3] = a[3]: from strong to weak
  apc_buf_4 u3_0 (.A(a[3]),  .Y(c3[0]));
  apc_inv_4 u3_1 (.A(c3[0]), .Y(c3[1]));
  apc_inv_2 u3_2 (.A(c3[1]), .Y(c3[2]));
  apc_inv_1 u3_3 (.A(c3[2]), .Y(y[3]));

  // y[4] = a[0]: ringed and tapless cells mixed
  apc_buf_1_tapless u4_0 (.A(a[0]),  .Y(c4[0]));
  apc_inv_2         u4_1 (.A(c4[0]), .Y(c4[1]));
  apc_buf_2         u4_2 (.A(c4[1]), .Y(c4[2]));
  apc_inv_1_tapless u4_3 (.A(c4[2]), .Y(y[4]));

  // y[5] = a[1]: four 1x stages
  apc_inv_1 u5_0 (.A(a[1]),  .Y(c5[0]));
  apc_buf_1 u5_1 (.A(c5[0]), .Y(c5[1]));
  apc_inv_1 u5_2 (.A(c5[1]), .Y(c5[2]));
  apc_buf_1 u5_3 (.A(c5[2]), .Y(y[5]));

  // div = clk / (8 + a[2] + 2 a[3] + 4 a[1]) / 4: three 2/3 cells in a ripple chain
  // (the first-stage variant, the TSPC cell, the static cell; each cell's MODOUT into
  // the MODIN of the cell before it, the last MODIN high), then a divide-by-2 and a
  // flip-flop wired as a divide-by-2.
  wire o0, o1, o2, m1, m2, q2, qb3;
  apc_tspc23_fs u6_0 (.CLK(clk), .P(a[2]), .MODIN(m1), .OUT(o0), .MODOUT(mod));
  apc_tspc23    u6_1 (.CLK(o0),  .P(a[3]), .MODIN(m2), .OUT(o1), .MODOUT(m1));
  apc_static23  u6_4 (.CLK(o1),  .P(a[1]), .MODIN(hi), .OUT(o2), .MODOUT(m2));
  apc_tspc_div2 u6_2 (.CLK(o2),  .Q(q2));
  apc_tspc_dff  u6_3 (.CLK(q2),  .D(qb3), .Q(div), .QB(qb3));

  // y[6] = the static flip-flop wired as a divide-by-2 on o1; y[7] = the 14/15 feedback
  // gate and the NOR2 on the inputs: !(a0 a1 (a2 | a3) | !y6 a3) NOR a2.
  wire qb7, f7;
  apc_sdff   u7_0 (.CLK(o1), .D(qb7), .Q(y[6]), .QB(qb7));
  apc_fb1415 u7_1 (.A(a[0]), .B(a[1]), .C(a[2]), .D(a[3]), .E(qb7), .F(a[3]), .Y(f7));
  apc_nor2_1 u7_2 (.A(f7), .B(a[2]), .Y(y[7]));

  // constants
  apc_tiehi u_hi (.HI(hi));
  apc_tielo u_lo (.LO(lo));
endmodule
