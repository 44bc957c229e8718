// busizer cell models; generated from the cell descriptions, do not edit.
`timescale 1ns / 1ps
`celldefine
module busizer__inv_1 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  assign Y = !A;
  specify
    (A => Y) = (0.158, 0.158);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__buf_1 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.202, 0.202);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__buf_4 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.223, 0.223);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__tiehi_1 (Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  assign Y = 1'b1;
endmodule
`endcelldefine

`celldefine
module busizer__tielo_1 (Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  assign Y = 1'b0;
endmodule
`endcelldefine

`celldefine
module busizer__tap_1 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module busizer__fill_1 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module busizer__fill_2 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module busizer__fill_4 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module busizer__decap_4 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module busizer__decap_8 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_buf_1 (A, A_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N)) ? (A) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.045, 0.045);
    (negedge PC => (Y +: 1'b0)) = (0.045, 0.045);
    (posedge PC => (Y_N +: 1'b1)) = (0.045, 0.045);
    (negedge PC => (Y_N +: 1'b0)) = (0.045, 0.045);
    $setup(A, posedge PC, 0.063);
    $hold(posedge PC, A, 0.804);
    $setup(A_N, posedge PC, 0.063);
    $hold(posedge PC, A_N, 0.804);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_and2_1 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N)) ? ((A&B)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.145, 0.145);
    (negedge PC => (Y +: 1'b0)) = (0.145, 0.145);
    (posedge PC => (Y_N +: 1'b1)) = (0.145, 0.145);
    (negedge PC => (Y_N +: 1'b0)) = (0.145, 0.145);
    $setup(A, posedge PC, 0.261);
    $hold(posedge PC, A, 1.101);
    $setup(A_N, posedge PC, 0.261);
    $hold(posedge PC, A_N, 1.101);
    $setup(B, posedge PC, 0.261);
    $hold(posedge PC, B, 1.101);
    $setup(B_N, posedge PC, 0.261);
    $hold(posedge PC, B_N, 1.101);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_or2_1 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N)) ? ((!A&B) | (A&!B) | (A&B)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.149, 0.149);
    (negedge PC => (Y +: 1'b0)) = (0.149, 0.149);
    (posedge PC => (Y_N +: 1'b1)) = (0.149, 0.149);
    (negedge PC => (Y_N +: 1'b0)) = (0.149, 0.149);
    $setup(A, posedge PC, 0.261);
    $hold(posedge PC, A, 1.101);
    $setup(A_N, posedge PC, 0.261);
    $hold(posedge PC, A_N, 1.101);
    $setup(B, posedge PC, 0.261);
    $hold(posedge PC, B, 1.101);
    $setup(B_N, posedge PC, 0.261);
    $hold(posedge PC, B_N, 1.101);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xor2_1 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N)) ? ((!A&B) | (A&!B)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.217, 0.217);
    (negedge PC => (Y +: 1'b0)) = (0.217, 0.217);
    (posedge PC => (Y_N +: 1'b1)) = (0.217, 0.217);
    (negedge PC => (Y_N +: 1'b0)) = (0.217, 0.217);
    $setup(A, posedge PC, 0.508);
    $hold(posedge PC, A, 1.299);
    $setup(A_N, posedge PC, 0.508);
    $hold(posedge PC, A_N, 1.299);
    $setup(B, posedge PC, 0.508);
    $hold(posedge PC, B, 1.299);
    $setup(B_N, posedge PC, 0.508);
    $hold(posedge PC, B_N, 1.299);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_mux2_1 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A0, A0_N, A1, A1_N, S, S_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N)) ? ((!A0&A1&S) | (A0&!A1&!S) | (A0&A1&!S) | (A0&A1&S)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.213, 0.213);
    (negedge PC => (Y +: 1'b0)) = (0.213, 0.213);
    (posedge PC => (Y_N +: 1'b1)) = (0.213, 0.213);
    (negedge PC => (Y_N +: 1'b0)) = (0.213, 0.213);
    $setup(A0, posedge PC, 0.459);
    $hold(posedge PC, A0, 1.299);
    $setup(A0_N, posedge PC, 0.459);
    $hold(posedge PC, A0_N, 1.299);
    $setup(A1, posedge PC, 0.459);
    $hold(posedge PC, A1, 1.299);
    $setup(A1_N, posedge PC, 0.459);
    $hold(posedge PC, A1_N, 1.299);
    $setup(S, posedge PC, 0.459);
    $hold(posedge PC, S, 1.299);
    $setup(S_N, posedge PC, 0.459);
    $hold(posedge PC, S_N, 1.299);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_ao21_1 (A1, A1_N, A2, A2_N, B1, B1_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A1, A1_N, A2, A2_N, B1, B1_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N)) ? ((!A1&!A2&B1) | (!A1&A2&B1) | (A1&!A2&B1) | (A1&A2&!B1) | (A1&A2&B1)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.352, 0.352);
    (negedge PC => (Y +: 1'b0)) = (0.352, 0.352);
    (posedge PC => (Y_N +: 1'b1)) = (0.352, 0.352);
    (negedge PC => (Y_N +: 1'b0)) = (0.352, 0.352);
    $setup(A1, posedge PC, 0.656);
    $hold(posedge PC, A1, 1.249);
    $setup(A1_N, posedge PC, 0.656);
    $hold(posedge PC, A1_N, 1.249);
    $setup(A2, posedge PC, 0.656);
    $hold(posedge PC, A2, 1.249);
    $setup(A2_N, posedge PC, 0.656);
    $hold(posedge PC, A2_N, 1.249);
    $setup(B1, posedge PC, 0.656);
    $hold(posedge PC, B1, 1.249);
    $setup(B1_N, posedge PC, 0.656);
    $hold(posedge PC, B1_N, 1.249);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_maj3_1 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, C, C_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N) & (C ^ C_N)) ? ((!A&B&C) | (A&!B&C) | (A&B&!C) | (A&B&C)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.746, 0.746);
    (negedge PC => (Y +: 1'b0)) = (0.746, 0.746);
    (posedge PC => (Y_N +: 1'b1)) = (0.746, 0.746);
    (negedge PC => (Y_N +: 1'b0)) = (0.746, 0.746);
    $setup(A, posedge PC, 1.15);
    $hold(posedge PC, A, 1.743);
    $setup(A_N, posedge PC, 1.15);
    $hold(posedge PC, A_N, 1.743);
    $setup(B, posedge PC, 1.15);
    $hold(posedge PC, B, 1.743);
    $setup(B_N, posedge PC, 1.15);
    $hold(posedge PC, B_N, 1.743);
    $setup(C, posedge PC, 1.15);
    $hold(posedge PC, C, 1.743);
    $setup(C_N, posedge PC, 1.15);
    $hold(posedge PC, C_N, 1.743);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xor3_1 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, C, C_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N) & (C ^ C_N)) ? ((!A&!B&C) | (!A&B&!C) | (A&!B&!C) | (A&B&C)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.619, 0.619);
    (negedge PC => (Y +: 1'b0)) = (0.619, 0.619);
    (posedge PC => (Y_N +: 1'b1)) = (0.619, 0.619);
    (negedge PC => (Y_N +: 1'b0)) = (0.619, 0.619);
    $setup(A, posedge PC, 1.051);
    $hold(posedge PC, A, 1.644);
    $setup(A_N, posedge PC, 1.051);
    $hold(posedge PC, A_N, 1.644);
    $setup(B, posedge PC, 1.051);
    $hold(posedge PC, B, 1.644);
    $setup(B_N, posedge PC, 1.051);
    $hold(posedge PC, B_N, 1.644);
    $setup(C, posedge PC, 1.051);
    $hold(posedge PC, C, 1.644);
    $setup(C_N, posedge PC, 1.051);
    $hold(posedge PC, C_N, 1.644);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_fa_1 (A, A_N, B, B_N, CIN, CIN_N, SUM, SUM_N, COUT, COUT_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, CIN, CIN_N, PC;
  output SUM, SUM_N, COUT, COUT_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg SUM_q;
  always @(posedge PC) SUM_q <= ((A ^ A_N) & (B ^ B_N) & (CIN ^ CIN_N)) ? ((!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)) : 1'bx;
  assign SUM = PC & SUM_q;
  assign SUM_N = PC & ~SUM_q;
  reg COUT_q;
  always @(posedge PC) COUT_q <= ((A ^ A_N) & (B ^ B_N) & (CIN ^ CIN_N)) ? ((!A&B&CIN) | (A&!B&CIN) | (A&B&!CIN) | (A&B&CIN)) : 1'bx;
  assign COUT = PC & COUT_q;
  assign COUT_N = PC & ~COUT_q;
  specify
    (posedge PC => (SUM +: 1'b1)) = (0.962, 0.962);
    (negedge PC => (SUM +: 1'b0)) = (0.962, 0.962);
    (posedge PC => (SUM_N +: 1'b1)) = (0.962, 0.962);
    (negedge PC => (SUM_N +: 1'b0)) = (0.962, 0.962);
    (posedge PC => (COUT +: 1'b1)) = (0.962, 0.962);
    (negedge PC => (COUT +: 1'b0)) = (0.962, 0.962);
    (posedge PC => (COUT_N +: 1'b1)) = (0.962, 0.962);
    (negedge PC => (COUT_N +: 1'b0)) = (0.962, 0.962);
    $setup(A, posedge PC, 7.075);
    $hold(posedge PC, A, 4.731);
    $setup(A_N, posedge PC, 7.075);
    $hold(posedge PC, A_N, 4.731);
    $setup(B, posedge PC, 7.075);
    $hold(posedge PC, B, 4.731);
    $setup(B_N, posedge PC, 7.075);
    $hold(posedge PC, B_N, 4.731);
    $setup(CIN, posedge PC, 7.075);
    $hold(posedge PC, CIN, 4.731);
    $setup(CIN_N, posedge PC, 7.075);
    $hold(posedge PC, CIN_N, 4.731);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__conv_1 (D, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input D, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg y_q;
  always @(posedge PC) y_q <= D;
  assign Y = PC & y_q;
  assign Y_N = PC & ~y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.038, 0.038);
    (negedge PC => (Y +: 1'b0)) = (0.038, 0.038);
    (posedge PC => (Y_N +: 1'b1)) = (0.038, 0.038);
    (negedge PC => (Y_N +: 1'b0)) = (0.038, 0.038);
    $setup(D, posedge PC, 0.0);
    $hold(posedge PC, D, 4.866);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__sense_1 (A, A_N, Q
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N;
  output Q;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg q;
  initial q = 1'bx;
  always @(A or A_N)
    if (A & ~A_N) q = 1'b1;
    else if (~A & A_N) q = 1'b0;
    else if (A & A_N) q = 1'bx;
  assign Q = q;
  specify
    (A => Q) = (0.586, 0.586);
    (A_N => Q) = (0.586, 0.586);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_buf_2 (A, A_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N)) ? (A) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.038, 0.038);
    (negedge PC => (Y +: 1'b0)) = (0.038, 0.038);
    (posedge PC => (Y_N +: 1'b1)) = (0.038, 0.038);
    (negedge PC => (Y_N +: 1'b0)) = (0.038, 0.038);
    $setup(A, posedge PC, 0.0);
    $hold(posedge PC, A, 0.459);
    $setup(A_N, posedge PC, 0.0);
    $hold(posedge PC, A_N, 0.459);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_and2_2 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N)) ? ((A&B)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.267, 0.267);
    (negedge PC => (Y +: 1'b0)) = (0.267, 0.267);
    (posedge PC => (Y_N +: 1'b1)) = (0.267, 0.267);
    (negedge PC => (Y_N +: 1'b0)) = (0.267, 0.267);
    $setup(A, posedge PC, 0.211);
    $hold(posedge PC, A, 0.607);
    $setup(A_N, posedge PC, 0.211);
    $hold(posedge PC, A_N, 0.607);
    $setup(B, posedge PC, 0.211);
    $hold(posedge PC, B, 0.607);
    $setup(B_N, posedge PC, 0.211);
    $hold(posedge PC, B_N, 0.607);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_or2_2 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N)) ? ((!A&B) | (A&!B) | (A&B)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.234, 0.234);
    (negedge PC => (Y +: 1'b0)) = (0.234, 0.234);
    (posedge PC => (Y_N +: 1'b1)) = (0.234, 0.234);
    (negedge PC => (Y_N +: 1'b0)) = (0.234, 0.234);
    $setup(A, posedge PC, 0.113);
    $hold(posedge PC, A, 0.656);
    $setup(A_N, posedge PC, 0.113);
    $hold(posedge PC, A_N, 0.656);
    $setup(B, posedge PC, 0.113);
    $hold(posedge PC, B, 0.656);
    $setup(B_N, posedge PC, 0.113);
    $hold(posedge PC, B_N, 0.656);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xor2_2 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N)) ? ((!A&B) | (A&!B)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.213, 0.213);
    (negedge PC => (Y +: 1'b0)) = (0.213, 0.213);
    (posedge PC => (Y_N +: 1'b1)) = (0.213, 0.213);
    (negedge PC => (Y_N +: 1'b0)) = (0.213, 0.213);
    $setup(A, posedge PC, 0.211);
    $hold(posedge PC, A, 0.607);
    $setup(A_N, posedge PC, 0.211);
    $hold(posedge PC, A_N, 0.607);
    $setup(B, posedge PC, 0.211);
    $hold(posedge PC, B, 0.607);
    $setup(B_N, posedge PC, 0.211);
    $hold(posedge PC, B_N, 0.607);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_mux2_2 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A0, A0_N, A1, A1_N, S, S_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N)) ? ((!A0&A1&S) | (A0&!A1&!S) | (A0&A1&!S) | (A0&A1&S)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.203, 0.203);
    (negedge PC => (Y +: 1'b0)) = (0.203, 0.203);
    (posedge PC => (Y_N +: 1'b1)) = (0.203, 0.203);
    (negedge PC => (Y_N +: 1'b0)) = (0.203, 0.203);
    $setup(A0, posedge PC, 0.261);
    $hold(posedge PC, A0, 0.755);
    $setup(A0_N, posedge PC, 0.261);
    $hold(posedge PC, A0_N, 0.755);
    $setup(A1, posedge PC, 0.261);
    $hold(posedge PC, A1, 0.755);
    $setup(A1_N, posedge PC, 0.261);
    $hold(posedge PC, A1_N, 0.755);
    $setup(S, posedge PC, 0.261);
    $hold(posedge PC, S, 0.755);
    $setup(S_N, posedge PC, 0.261);
    $hold(posedge PC, S_N, 0.755);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_ao21_2 (A1, A1_N, A2, A2_N, B1, B1_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A1, A1_N, A2, A2_N, B1, B1_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N)) ? ((!A1&!A2&B1) | (!A1&A2&B1) | (A1&!A2&B1) | (A1&A2&!B1) | (A1&A2&B1)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.305, 0.305);
    (negedge PC => (Y +: 1'b0)) = (0.305, 0.305);
    (posedge PC => (Y_N +: 1'b1)) = (0.305, 0.305);
    (negedge PC => (Y_N +: 1'b0)) = (0.305, 0.305);
    $setup(A1, posedge PC, 0.162);
    $hold(posedge PC, A1, 0.755);
    $setup(A1_N, posedge PC, 0.162);
    $hold(posedge PC, A1_N, 0.755);
    $setup(A2, posedge PC, 0.162);
    $hold(posedge PC, A2, 0.755);
    $setup(A2_N, posedge PC, 0.162);
    $hold(posedge PC, A2_N, 0.755);
    $setup(B1, posedge PC, 0.162);
    $hold(posedge PC, B1, 0.755);
    $setup(B1_N, posedge PC, 0.162);
    $hold(posedge PC, B1_N, 0.755);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_maj3_2 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, C, C_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N) & (C ^ C_N)) ? ((!A&B&C) | (A&!B&C) | (A&B&!C) | (A&B&C)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.427, 0.427);
    (negedge PC => (Y +: 1'b0)) = (0.427, 0.427);
    (posedge PC => (Y_N +: 1'b1)) = (0.427, 0.427);
    (negedge PC => (Y_N +: 1'b0)) = (0.427, 0.427);
    $setup(A, posedge PC, 0.36);
    $hold(posedge PC, A, 1.051);
    $setup(A_N, posedge PC, 0.36);
    $hold(posedge PC, A_N, 1.051);
    $setup(B, posedge PC, 0.36);
    $hold(posedge PC, B, 1.051);
    $setup(B_N, posedge PC, 0.36);
    $hold(posedge PC, B_N, 1.051);
    $setup(C, posedge PC, 0.36);
    $hold(posedge PC, C, 1.051);
    $setup(C_N, posedge PC, 0.36);
    $hold(posedge PC, C_N, 1.051);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xor3_2 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, C, C_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg Y_q;
  always @(posedge PC) Y_q <= ((A ^ A_N) & (B ^ B_N) & (C ^ C_N)) ? ((!A&!B&C) | (!A&B&!C) | (A&!B&!C) | (A&B&C)) : 1'bx;
  assign Y = PC & Y_q;
  assign Y_N = PC & ~Y_q;
  specify
    (posedge PC => (Y +: 1'b1)) = (0.776, 0.776);
    (negedge PC => (Y +: 1'b0)) = (0.776, 0.776);
    (posedge PC => (Y_N +: 1'b1)) = (0.776, 0.776);
    (negedge PC => (Y_N +: 1'b0)) = (0.776, 0.776);
    $setup(A, posedge PC, 0.903);
    $hold(posedge PC, A, 1.2);
    $setup(A_N, posedge PC, 0.903);
    $hold(posedge PC, A_N, 1.2);
    $setup(B, posedge PC, 0.903);
    $hold(posedge PC, B, 1.2);
    $setup(B_N, posedge PC, 0.903);
    $hold(posedge PC, B_N, 1.2);
    $setup(C, posedge PC, 0.903);
    $hold(posedge PC, C, 1.2);
    $setup(C_N, posedge PC, 0.903);
    $hold(posedge PC, C_N, 1.2);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_fa_2 (A, A_N, B, B_N, CIN, CIN_N, SUM, SUM_N, COUT, COUT_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, CIN, CIN_N, PC;
  output SUM, SUM_N, COUT, COUT_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  reg SUM_q;
  always @(posedge PC) SUM_q <= ((A ^ A_N) & (B ^ B_N) & (CIN ^ CIN_N)) ? ((!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)) : 1'bx;
  assign SUM = PC & SUM_q;
  assign SUM_N = PC & ~SUM_q;
  reg COUT_q;
  always @(posedge PC) COUT_q <= ((A ^ A_N) & (B ^ B_N) & (CIN ^ CIN_N)) ? ((!A&B&CIN) | (A&!B&CIN) | (A&B&!CIN) | (A&B&CIN)) : 1'bx;
  assign COUT = PC & COUT_q;
  assign COUT_N = PC & ~COUT_q;
  specify
    (posedge PC => (SUM +: 1'b1)) = (0.592, 0.592);
    (negedge PC => (SUM +: 1'b0)) = (0.592, 0.592);
    (posedge PC => (SUM_N +: 1'b1)) = (0.592, 0.592);
    (negedge PC => (SUM_N +: 1'b0)) = (0.592, 0.592);
    (posedge PC => (COUT +: 1'b1)) = (0.592, 0.592);
    (negedge PC => (COUT +: 1'b0)) = (0.592, 0.592);
    (posedge PC => (COUT_N +: 1'b1)) = (0.592, 0.592);
    (negedge PC => (COUT_N +: 1'b0)) = (0.592, 0.592);
    $setup(A, posedge PC, 0.508);
    $hold(posedge PC, A, 1.2);
    $setup(A_N, posedge PC, 0.508);
    $hold(posedge PC, A_N, 1.2);
    $setup(B, posedge PC, 0.508);
    $hold(posedge PC, B, 1.2);
    $setup(B_N, posedge PC, 0.508);
    $hold(posedge PC, B_N, 1.2);
    $setup(CIN, posedge PC, 0.508);
    $hold(posedge PC, CIN, 1.2);
    $setup(CIN_N, posedge PC, 0.508);
    $hold(posedge PC, CIN_N, 1.2);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer__pfal_inv_1 (A, A_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_buf_1 base (.A(A), .A_N(A_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_buf_1 base (.A(A), .A_N(A_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_nand2_1 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_and2_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_and2_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_nor2_1 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_or2_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_or2_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xnor2_1 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_xor2_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_xor2_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_aoi21_1 (A1, A1_N, A2, A2_N, B1, B1_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A1, A1_N, A2, A2_N, B1, B1_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_ao21_1 base (.A1(A1), .A1_N(A1_N), .A2(A2), .A2_N(A2_N), .B1(B1), .B1_N(B1_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_ao21_1 base (.A1(A1), .A1_N(A1_N), .A2(A2), .A2_N(A2_N), .B1(B1), .B1_N(B1_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xnor3_1 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, C, C_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_xor3_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .C(C), .C_N(C_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_xor3_1 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .C(C), .C_N(C_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_inv_2 (A, A_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_buf_2 base (.A(A), .A_N(A_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_buf_2 base (.A(A), .A_N(A_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_nand2_2 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_and2_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_and2_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_nor2_2 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_or2_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_or2_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xnor2_2 (A, A_N, B, B_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_xor2_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_xor2_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_aoi21_2 (A1, A1_N, A2, A2_N, B1, B1_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A1, A1_N, A2, A2_N, B1, B1_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_ao21_2 base (.A1(A1), .A1_N(A1_N), .A2(A2), .A2_N(A2_N), .B1(B1), .B1_N(B1_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_ao21_2 base (.A1(A1), .A1_N(A1_N), .A2(A2), .A2_N(A2_N), .B1(B1), .B1_N(B1_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer__pfal_xnor3_2 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, A_N, B, B_N, C, C_N, PC;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
`ifdef USE_POWER_PINS
  busizer__pfal_xor3_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .C(C), .C_N(C_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer__pfal_xor3_2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .C(C), .C_N(C_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine
