// A static sky130_fd_sc_hd flop and inverter feeding a busizer converter:
// the path a block takes from the static world into a PFAL pipeline.
module hd_to_conv (clk, d, PC0, y, y_n);
  input clk, d, PC0;
  output y, y_n;
  wire q, qb;
  sky130_fd_sc_hd__dfxtp_1 ff (.CLK(clk), .D(d), .Q(q));
  sky130_fd_sc_hd__inv_1 inv (.A(q), .Y(qb));
  busizer__conv_1 cv (.D(qb), .Y(y), .Y_N(y_n), .PC(PC0));
endmodule
