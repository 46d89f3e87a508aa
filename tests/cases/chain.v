// A small netlist of our cells for the OpenSTA check (tests/test_characterize.py):
// in -> apc_buf_1 -> apc_inv_2 -> apc_inv_4 -> out, plus the tie cells on two outputs.
module apc_chain (in, out, hi, lo);
  input in;
  output out, hi, lo;
  wire n1, n2;
  apc_buf_1 u1 (.A(in), .Y(n1));
  apc_inv_2 u2 (.A(n1), .Y(n2));
  apc_inv_4 u3 (.A(n2), .Y(out));
  apc_tiehi u4 (.HI(hi));
  apc_tielo u5 (.LO(lo));
endmodule
