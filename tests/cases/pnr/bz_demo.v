// busizer demo block for the first place-and-route run.
// Static helpers (inv_1, buf_1, buf_4, tiehi, tielo) and two chains of PFAL
// buffers, each stage on the next of the four power-clock phases PC0..PC3.
// Chain A is fed from a dual-rail input pair, chain B from the tie cells;
// a NAND2 (instantiated by name) joins them on PC3.
module bz_demo (a, y, din, din_n, dout, dout_n, cout, cout_n, nd, nd_n,
               s1, s2, s3, s4, s5, s6, s7, sum, co, s8, s8_n, q, PC0, PC1, PC2, PC3);
  input a;
  output y;
  input din, din_n;
  output dout, dout_n, cout, cout_n, nd, nd_n;
  output s1, s2, s3, s4, s5, s6, s7, sum, co, s8, s8_n, q;
  input PC0, PC1, PC2, PC3;

  wire n1, n2, hi, lo;
  wire a1, a1_n, a2, a2_n, a3, a3_n, a4, a4_n, a5, a5_n;
  wire b1, b1_n, b2, b2_n, b3, b3_n;

  // static path
  busizer__inv_1 u_inv (.A(a), .Y(n1));
  busizer__buf_1 u_buf1 (.A(n1), .Y(n2));
  busizer__buf_4 u_buf4 (.A(n2), .Y(y));
  busizer__tiehi_1 u_hi (.Y(hi));
  busizer__tielo_1 u_lo (.Y(lo));

  // chain A: six stages, phases 0 1 2 3 0 1
  busizer__pfal_buf_1 pa0 (.A(din), .A_N(din_n), .Y(a1), .Y_N(a1_n), .PC(PC0));
  busizer__pfal_buf_1 pa1 (.A(a1),  .A_N(a1_n),  .Y(a2), .Y_N(a2_n), .PC(PC1));
  busizer__pfal_buf_1 pa2 (.A(a2),  .A_N(a2_n),  .Y(a3), .Y_N(a3_n), .PC(PC2));
  busizer__pfal_buf_1 pa3 (.A(a3),  .A_N(a3_n),  .Y(a4), .Y_N(a4_n), .PC(PC3));
  busizer__pfal_buf_1 pa4 (.A(a4),  .A_N(a4_n),  .Y(a5), .Y_N(a5_n), .PC(PC0));
  busizer__pfal_buf_1 pa5 (.A(a5),  .A_N(a5_n),  .Y(dout), .Y_N(dout_n), .PC(PC1));

  // chain B: constant 1 from the tie cells, four stages, phases 0 1 2 3
  busizer__pfal_buf_1 pb0 (.A(hi), .A_N(lo),   .Y(b1), .Y_N(b1_n), .PC(PC0));
  busizer__pfal_buf_1 pb1 (.A(b1), .A_N(b1_n), .Y(b2), .Y_N(b2_n), .PC(PC1));
  busizer__pfal_buf_1 pb2 (.A(b2), .A_N(b2_n), .Y(b3), .Y_N(b3_n), .PC(PC2));
  busizer__pfal_buf_1 pb3 (.A(b3), .A_N(b3_n), .Y(cout), .Y_N(cout_n), .PC(PC3));

  // NAND2 by name: no layout of its own, routed as and2 with Y and Y_N exchanged
  busizer__pfal_nand2_1 pn (.A(a3), .A_N(a3_n), .B(b3), .B_N(b3_n), .Y(nd), .Y_N(nd_n), .PC(PC3));

  // every other cell: three static signals enter through conv on PC0, every
  // PFAL gate evaluates them on PC1, a sense latch brings one back to static
  wire p0, p0_n, q0, q0_n, r0, r0_n;
  wire s1_n, s2_n, s3_n, s4_n, s5_n, s6_n, s7_n, sum_n, co_n;
  busizer__conv_1 cv0 (.D(a),  .Y(p0), .Y_N(p0_n), .PC(PC0));
  busizer__conv_1 cv1 (.D(n1), .Y(q0), .Y_N(q0_n), .PC(PC0));
  busizer__conv_1 cv2 (.D(n2), .Y(r0), .Y_N(r0_n), .PC(PC0));
  busizer__pfal_and2_1 g1 (.A(p0), .A_N(p0_n), .B(q0), .B_N(q0_n), .Y(s1), .Y_N(s1_n), .PC(PC1));
  busizer__pfal_or2_1  g2 (.A(p0), .A_N(p0_n), .B(r0), .B_N(r0_n), .Y(s2), .Y_N(s2_n), .PC(PC1));
  busizer__pfal_xor2_1 g3 (.A(q0), .A_N(q0_n), .B(r0), .B_N(r0_n), .Y(s3), .Y_N(s3_n), .PC(PC1));
  busizer__pfal_mux2_1 g4 (.A0(p0), .A0_N(p0_n), .A1(q0), .A1_N(q0_n), .S(r0), .S_N(r0_n),
                        .Y(s4), .Y_N(s4_n), .PC(PC1));
  busizer__pfal_ao21_1 g5 (.A1(p0), .A1_N(p0_n), .A2(q0), .A2_N(q0_n), .B1(r0), .B1_N(r0_n),
                        .Y(s5), .Y_N(s5_n), .PC(PC1));
  busizer__pfal_maj3_1 g6 (.A(p0), .A_N(p0_n), .B(q0), .B_N(q0_n), .C(r0), .C_N(r0_n),
                        .Y(s6), .Y_N(s6_n), .PC(PC1));
  busizer__pfal_xor3_1 g7 (.A(p0), .A_N(p0_n), .B(q0), .B_N(q0_n), .C(r0), .C_N(r0_n),
                        .Y(s7), .Y_N(s7_n), .PC(PC1));
  busizer__pfal_fa_1   g8 (.A(p0), .A_N(p0_n), .B(q0), .B_N(q0_n), .CIN(r0), .CIN_N(r0_n),
                        .SUM(sum), .SUM_N(sum_n), .COUT(co), .COUT_N(co_n), .PC(PC1));
  busizer__pfal_buf_2 g9 (.A(p0), .A_N(p0_n), .Y(s8), .Y_N(s8_n), .PC(PC1));
  busizer__sense_1 sn (.A(s3), .A_N(s3_n), .Q(q));
endmodule
