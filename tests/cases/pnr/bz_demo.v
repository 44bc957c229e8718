// busizer demo block for the first place-and-route run.
// Static helpers (inv_1, buf_1, buf_4, tiehi, tielo) and two chains of PFAL
// buffers, each stage on the next of the four power-clock phases PC0..PC3.
// Chain A is fed from a dual-rail input pair, chain B from the tie cells.
module bz_demo (a, y, din, din_n, dout, dout_n, cout, cout_n, PC0, PC1, PC2, PC3);
  input a;
  output y;
  input din, din_n;
  output dout, dout_n, cout, cout_n;
  input PC0, PC1, PC2, PC3;

  wire n1, n2, hi, lo;
  wire a1, a1_n, a2, a2_n, a3, a3_n, a4, a4_n, a5, a5_n;
  wire b1, b1_n, b2, b2_n, b3, b3_n;

  // static path
  busizer_inv_1 u_inv (.A(a), .Y(n1));
  busizer_buf_1 u_buf1 (.A(n1), .Y(n2));
  busizer_buf_4 u_buf4 (.A(n2), .Y(y));
  busizer_tiehi u_hi (.Y(hi));
  busizer_tielo u_lo (.Y(lo));

  // chain A: six stages, phases 0 1 2 3 0 1
  busizer_pfal_buf pa0 (.A(din), .A_N(din_n), .Y(a1), .Y_N(a1_n), .PC(PC0));
  busizer_pfal_buf pa1 (.A(a1),  .A_N(a1_n),  .Y(a2), .Y_N(a2_n), .PC(PC1));
  busizer_pfal_buf pa2 (.A(a2),  .A_N(a2_n),  .Y(a3), .Y_N(a3_n), .PC(PC2));
  busizer_pfal_buf pa3 (.A(a3),  .A_N(a3_n),  .Y(a4), .Y_N(a4_n), .PC(PC3));
  busizer_pfal_buf pa4 (.A(a4),  .A_N(a4_n),  .Y(a5), .Y_N(a5_n), .PC(PC0));
  busizer_pfal_buf pa5 (.A(a5),  .A_N(a5_n),  .Y(dout), .Y_N(dout_n), .PC(PC1));

  // chain B: constant 1 from the tie cells, four stages, phases 0 1 2 3
  busizer_pfal_buf pb0 (.A(hi), .A_N(lo),   .Y(b1), .Y_N(b1_n), .PC(PC0));
  busizer_pfal_buf pb1 (.A(b1), .A_N(b1_n), .Y(b2), .Y_N(b2_n), .PC(PC1));
  busizer_pfal_buf pb2 (.A(b2), .A_N(b2_n), .Y(b3), .Y_N(b3_n), .PC(PC2));
  busizer_pfal_buf pb3 (.A(b3), .A_N(b3_n), .Y(cout), .Y_N(cout_n), .PC(PC3));
endmodule
