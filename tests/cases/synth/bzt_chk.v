// A small valid PFAL netlist for the balance checker's gate tests: each test
// damages it by one edit. Static ports (conv in, sense out); stage k on PC(k).
// y = (a & b) ^ c and z = !((a & b) & 1), both read on stage 2.
module bzt_chk (a, b, c, y, z, PC0, PC1, PC2, PC3);
  input a, b, c;
  output y, z;
  input PC0, PC1, PC2, PC3;
  wire a0, a0_n, b0, b0_n, c0, c0_n, g1, g1_n, c1, c1_n, g2, g2_n, h2, h2_n, hi, lo;
  busizer__conv_1 cv_a (.D(a), .Y(a0), .Y_N(a0_n), .PC(PC0));
  busizer__conv_1 cv_b (.D(b), .Y(b0), .Y_N(b0_n), .PC(PC0));
  busizer__conv_1 cv_c (.D(c), .Y(c0), .Y_N(c0_n), .PC(PC0));
  busizer__tiehi_1 th (.Y(hi));
  busizer__tielo_1 tl (.Y(lo));
  busizer__pfal_and2_1 g1 (.A(a0), .A_N(a0_n), .B(b0), .B_N(b0_n), .Y(g1), .Y_N(g1_n), .PC(PC1));
  busizer__pfal_buf_1 bc (.A(c0), .A_N(c0_n), .Y(c1), .Y_N(c1_n), .PC(PC1));
  busizer__pfal_xor2_1 g2 (.A(g1), .A_N(g1_n), .B(c1), .B_N(c1_n), .Y(g2), .Y_N(g2_n), .PC(PC2));
  busizer__pfal_and2_1 g3 (.A(g1), .A_N(g1_n), .B(hi), .B_N(lo), .Y(h2), .Y_N(h2_n), .PC(PC2));
  busizer__sense_1 sy (.A(g2), .A_N(g2_n), .Q(y));
  busizer__sense_1 sz (.A(h2_n), .A_N(h2), .Q(z));
endmodule
