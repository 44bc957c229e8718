// busizer cell models; generated from the cell descriptions, do not edit.
`timescale 1ns / 1ps
`celldefine
module busizer_inv_1 (A, Y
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
    (A => Y) = (0.16, 0.16);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_buf_1 (A, Y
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
    (A => Y) = (0.188, 0.188);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_buf_4 (A, Y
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
    (A => Y) = (0.207, 0.207);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_tiehi (Y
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
module busizer_tielo (Y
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
module busizer_tap (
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
module busizer_fill_1 (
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
module busizer_fill_2 (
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
module busizer_fill_4 (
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
module busizer_decap_4 (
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
module busizer_decap_8 (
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
module busizer_pfal_buf (A, A_N, Y, Y_N, PC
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
    $setup(A, posedge PC, 3.107);
    $hold(posedge PC, A, 3.488);
    $setup(A_N, posedge PC, 3.107);
    $hold(posedge PC, A_N, 3.488);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_and2 (A, A_N, B, B_N, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.11, 0.11);
    (negedge PC => (Y +: 1'b0)) = (0.11, 0.11);
    (posedge PC => (Y_N +: 1'b1)) = (0.11, 0.11);
    (negedge PC => (Y_N +: 1'b0)) = (0.11, 0.11);
    $setup(A, posedge PC, 3.103);
    $hold(posedge PC, A, 3.446);
    $setup(A_N, posedge PC, 3.103);
    $hold(posedge PC, A_N, 3.446);
    $setup(B, posedge PC, 3.103);
    $hold(posedge PC, B, 3.446);
    $setup(B_N, posedge PC, 3.103);
    $hold(posedge PC, B_N, 3.446);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_or2 (A, A_N, B, B_N, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.129, 0.129);
    (negedge PC => (Y +: 1'b0)) = (0.129, 0.129);
    (posedge PC => (Y_N +: 1'b1)) = (0.129, 0.129);
    (negedge PC => (Y_N +: 1'b0)) = (0.129, 0.129);
    $setup(A, posedge PC, 3.102);
    $hold(posedge PC, A, 3.458);
    $setup(A_N, posedge PC, 3.102);
    $hold(posedge PC, A_N, 3.458);
    $setup(B, posedge PC, 3.102);
    $hold(posedge PC, B, 3.458);
    $setup(B_N, posedge PC, 3.102);
    $hold(posedge PC, B_N, 3.458);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_xor2 (A, A_N, B, B_N, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.118, 0.118);
    (negedge PC => (Y +: 1'b0)) = (0.118, 0.118);
    (posedge PC => (Y_N +: 1'b1)) = (0.118, 0.118);
    (negedge PC => (Y_N +: 1'b0)) = (0.118, 0.118);
    $setup(A, posedge PC, 3.089);
    $hold(posedge PC, A, 3.448);
    $setup(A_N, posedge PC, 3.089);
    $hold(posedge PC, A_N, 3.448);
    $setup(B, posedge PC, 3.089);
    $hold(posedge PC, B, 3.448);
    $setup(B_N, posedge PC, 3.089);
    $hold(posedge PC, B_N, 3.448);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_mux2 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.145, 0.145);
    (negedge PC => (Y +: 1'b0)) = (0.145, 0.145);
    (posedge PC => (Y_N +: 1'b1)) = (0.145, 0.145);
    (negedge PC => (Y_N +: 1'b0)) = (0.145, 0.145);
    $setup(A0, posedge PC, 3.091);
    $hold(posedge PC, A0, 3.464);
    $setup(A0_N, posedge PC, 3.091);
    $hold(posedge PC, A0_N, 3.464);
    $setup(A1, posedge PC, 3.091);
    $hold(posedge PC, A1, 3.464);
    $setup(A1_N, posedge PC, 3.091);
    $hold(posedge PC, A1_N, 3.464);
    $setup(S, posedge PC, 3.091);
    $hold(posedge PC, S, 3.464);
    $setup(S_N, posedge PC, 3.091);
    $hold(posedge PC, S_N, 3.464);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_ao21 (A1, A1_N, A2, A2_N, B1, B1_N, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.203, 0.203);
    (negedge PC => (Y +: 1'b0)) = (0.203, 0.203);
    (posedge PC => (Y_N +: 1'b1)) = (0.203, 0.203);
    (negedge PC => (Y_N +: 1'b0)) = (0.203, 0.203);
    $setup(A1, posedge PC, 3.095);
    $hold(posedge PC, A1, 3.461);
    $setup(A1_N, posedge PC, 3.095);
    $hold(posedge PC, A1_N, 3.461);
    $setup(A2, posedge PC, 3.095);
    $hold(posedge PC, A2, 3.461);
    $setup(A2_N, posedge PC, 3.095);
    $hold(posedge PC, A2_N, 3.461);
    $setup(B1, posedge PC, 3.095);
    $hold(posedge PC, B1, 3.461);
    $setup(B1_N, posedge PC, 3.095);
    $hold(posedge PC, B1_N, 3.461);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_maj3 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.4, 0.4);
    (negedge PC => (Y +: 1'b0)) = (0.4, 0.4);
    (posedge PC => (Y_N +: 1'b1)) = (0.4, 0.4);
    (negedge PC => (Y_N +: 1'b0)) = (0.4, 0.4);
    $setup(A, posedge PC, 3.089);
    $hold(posedge PC, A, 3.455);
    $setup(A_N, posedge PC, 3.089);
    $hold(posedge PC, A_N, 3.455);
    $setup(B, posedge PC, 3.089);
    $hold(posedge PC, B, 3.455);
    $setup(B_N, posedge PC, 3.089);
    $hold(posedge PC, B_N, 3.455);
    $setup(C, posedge PC, 3.089);
    $hold(posedge PC, C, 3.455);
    $setup(C_N, posedge PC, 3.089);
    $hold(posedge PC, C_N, 3.455);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_xor3 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.205, 0.205);
    (negedge PC => (Y +: 1'b0)) = (0.205, 0.205);
    (posedge PC => (Y_N +: 1'b1)) = (0.205, 0.205);
    (negedge PC => (Y_N +: 1'b0)) = (0.205, 0.205);
    $setup(A, posedge PC, 3.083);
    $hold(posedge PC, A, 3.488);
    $setup(A_N, posedge PC, 3.083);
    $hold(posedge PC, A_N, 3.488);
    $setup(B, posedge PC, 3.083);
    $hold(posedge PC, B, 3.488);
    $setup(B_N, posedge PC, 3.083);
    $hold(posedge PC, B_N, 3.488);
    $setup(C, posedge PC, 3.083);
    $hold(posedge PC, C, 3.488);
    $setup(C_N, posedge PC, 3.083);
    $hold(posedge PC, C_N, 3.488);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_fa (A, A_N, B, B_N, CIN, CIN_N, SUM, SUM_N, COUT, COUT_N, PC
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
    (posedge PC => (SUM +: 1'b1)) = (0.282, 0.282);
    (negedge PC => (SUM +: 1'b0)) = (0.282, 0.282);
    (posedge PC => (SUM_N +: 1'b1)) = (0.282, 0.282);
    (negedge PC => (SUM_N +: 1'b0)) = (0.282, 0.282);
    (posedge PC => (COUT +: 1'b1)) = (0.282, 0.282);
    (negedge PC => (COUT +: 1'b0)) = (0.282, 0.282);
    (posedge PC => (COUT_N +: 1'b1)) = (0.282, 0.282);
    (negedge PC => (COUT_N +: 1'b0)) = (0.282, 0.282);
    $setup(A, posedge PC, 3.033);
    $hold(posedge PC, A, 3.607);
    $setup(A_N, posedge PC, 3.033);
    $hold(posedge PC, A_N, 3.607);
    $setup(B, posedge PC, 3.033);
    $hold(posedge PC, B, 3.607);
    $setup(B_N, posedge PC, 3.033);
    $hold(posedge PC, B_N, 3.607);
    $setup(CIN, posedge PC, 3.033);
    $hold(posedge PC, CIN, 3.607);
    $setup(CIN_N, posedge PC, 3.033);
    $hold(posedge PC, CIN_N, 3.607);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_conv (D, Y, Y_N, PC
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
    (posedge PC => (Y +: 1'b1)) = (0.044, 0.044);
    (negedge PC => (Y +: 1'b0)) = (0.044, 0.044);
    (posedge PC => (Y_N +: 1'b1)) = (0.044, 0.044);
    (negedge PC => (Y_N +: 1'b0)) = (0.044, 0.044);
    $setup(D, posedge PC, 4.585);
    $hold(posedge PC, D, 8.064);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_sense (A, A_N, Q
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
    (A => Q) = (0.572, 0.572);
    (A_N => Q) = (0.572, 0.572);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_buf_2 (A, A_N, Y, Y_N, PC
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
    $setup(A, posedge PC, 3.102);
    $hold(posedge PC, A, 3.504);
    $setup(A_N, posedge PC, 3.102);
    $hold(posedge PC, A_N, 3.504);
  endspecify
endmodule
`endcelldefine

`celldefine
module busizer_pfal_inv (A, A_N, Y, Y_N, PC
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
  busizer_pfal_buf base (.A(A), .A_N(A_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer_pfal_buf base (.A(A), .A_N(A_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer_pfal_nand2 (A, A_N, B, B_N, Y, Y_N, PC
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
  busizer_pfal_and2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer_pfal_and2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer_pfal_nor2 (A, A_N, B, B_N, Y, Y_N, PC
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
  busizer_pfal_or2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer_pfal_or2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer_pfal_xnor2 (A, A_N, B, B_N, Y, Y_N, PC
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
  busizer_pfal_xor2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer_pfal_xor2 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer_pfal_aoi21 (A1, A1_N, A2, A2_N, B1, B1_N, Y, Y_N, PC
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
  busizer_pfal_ao21 base (.A1(A1), .A1_N(A1_N), .A2(A2), .A2_N(A2_N), .B1(B1), .B1_N(B1_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer_pfal_ao21 base (.A1(A1), .A1_N(A1_N), .A2(A2), .A2_N(A2_N), .B1(B1), .B1_N(B1_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine

`celldefine
module busizer_pfal_xnor3 (A, A_N, B, B_N, C, C_N, Y, Y_N, PC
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
  busizer_pfal_xor3 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .C(C), .C_N(C_N), .Y(Y_N), .Y_N(Y), .PC(PC), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
  busizer_pfal_xor3 base (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .C(C), .C_N(C_N), .Y(Y_N), .Y_N(Y), .PC(PC));
`endif
endmodule
`endcelldefine
