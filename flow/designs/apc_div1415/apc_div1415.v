// apc_div1415: the 14/15 Johnson-counter divider as a hard macro (cells/apc_div1415.yaml,
// `macro: apc_div1415`): eight apc_sdff flip-flops F1..F8, F(k+1) takes Qk; F1 takes
// D1 = !( Q7 & Q8 & (Q6 | P) | !Q1 & Q5 ) from apc_fb1415; MODOUT = NOR(QB1, Q2) from
// apc_nor2_1; OUT = Q4. The same circuit as the flat topology topologies/div_1415.yaml
// (its functional reference; apportion/macro.py compares the two netlists).
module apc_div1415 (CLK, P, OUT, MODOUT);
  input  CLK, P;
  output OUT, MODOUT;

  wire d1, q1, q2, q3, q5, q6, q7, q8;
  wire qb1, qb2, qb3, qb4, qb5, qb6, qb7, qb8;

  apc_fb1415 FB (.A(q7), .B(q8), .C(q6), .D(P), .E(qb1), .F(q5), .Y(d1));
  apc_sdff   F1 (.CLK(CLK), .D(d1),  .Q(q1),  .QB(qb1));
  apc_sdff   F2 (.CLK(CLK), .D(q1),  .Q(q2),  .QB(qb2));
  apc_sdff   F3 (.CLK(CLK), .D(q2),  .Q(q3),  .QB(qb3));
  apc_sdff   F4 (.CLK(CLK), .D(q3),  .Q(OUT), .QB(qb4));
  apc_sdff   F5 (.CLK(CLK), .D(OUT), .Q(q5),  .QB(qb5));
  apc_sdff   F6 (.CLK(CLK), .D(q5),  .Q(q6),  .QB(qb6));
  apc_sdff   F7 (.CLK(CLK), .D(q6),  .Q(q7),  .QB(qb7));
  apc_sdff   F8 (.CLK(CLK), .D(q7),  .Q(q8),  .QB(qb8));
  apc_nor2_1 MO (.A(qb1), .B(q2), .Y(MODOUT));
endmodule
