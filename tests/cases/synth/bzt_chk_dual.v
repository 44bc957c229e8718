// A small valid PFAL netlist with dual-rail ports for the balance checker's
// gate tests: y = a & b and s/co = a + b + c (one full adder) on stage 1
// (PC1), k a constant 1 from the tie cells.
module bzt_chk_dual (a, a_n, b, b_n, c, c_n, y, y_n, s, s_n, co, co_n, k, k_n, PC0, PC1, PC2, PC3);
  input a, a_n, b, b_n, c, c_n;
  output y, y_n, s, s_n, co, co_n, k, k_n;
  input PC0, PC1, PC2, PC3;
  busizer__pfal_and2_1 g1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n), .PC(PC1));
  busizer__pfal_fa_1 g2 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .CIN(c), .CIN_N(c_n),
                         .SUM(s), .SUM_N(s_n), .COUT(co), .COUT_N(co_n), .PC(PC1));
  busizer__tiehi_1 th (.Y(k));
  busizer__tielo_1 tl (.Y(k_n));
endmodule
