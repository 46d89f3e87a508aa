// apc_mmd: the multi-modulus divider, N = 224 + 16 P[4] + 8 P[3] + 4 P[2] + 2 P[1] + P[0]
// (224..255), as a structural netlist of apc_sg13g2 cells (thesis "Design of Low power
// Dividers for a Bluetooth Frequency Synthesizer", 2.1-2.3 and Table 2.1: four 2/3
// cells in a ripple chain ended by the 14/15 cell, p = 14, n = 5).
// Stage k (k = 1..4) is a 2/3 cell clocked by the OUT of the stage before (stage 1 by CLK)
// with P[k-1]; its MODIN is the MODOUT of stage k+1. Stage 5 is the 14/15 hard macro
// apc_div1415 (P[4] its 15 mode); its OUT drives nothing. Stage 1 and 2 are TSPC
// (apc_tspc23_fs, apc_tspc23), stages 3 and 4 the static 2/3 cell (their input runs
// below 1.3 GHz, where the TSPC cells' dynamic nodes are not needed).
// OUT is stage 1's MODOUT through apc_buf_2: every MODOUT of the chain has a period of N
// input cycles (one pulse per division cycle), and stage 1's is retimed by CLK itself,
// so it carries none of the ripple delay of the later stages; the buffer keeps the port
// wire off the fastest cell.
module apc_mmd (CLK, P, OUT);
  input  CLK;
  input  [4:0] P;
  output OUT;

  wire o1, o2, o3, o4, o5;          // each stage's OUT: the next stage's CLK
  wire m1, m2, m3, m4, m5;          // each stage's MODOUT: the stage before's MODIN

  apc_tspc23_fs S1 (.CLK(CLK), .P(P[0]), .MODIN(m2), .OUT(o1), .MODOUT(m1));
  apc_tspc23    S2 (.CLK(o1),  .P(P[1]), .MODIN(m3), .OUT(o2), .MODOUT(m2));
  apc_static23  S3 (.CLK(o2),  .P(P[2]), .MODIN(m4), .OUT(o3), .MODOUT(m3));
  apc_static23  S4 (.CLK(o3),  .P(P[3]), .MODIN(m5), .OUT(o4), .MODOUT(m4));
  apc_div1415   S5 (.CLK(o4),  .P(P[4]),             .OUT(o5), .MODOUT(m5));
  apc_buf_2     BO (.A(m1), .Y(OUT));
endmodule
