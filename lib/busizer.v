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
    (A => Y) = (0.161, 0.161);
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
    (A => Y) = (0.188, 0.188);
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
    (A => Y) = (0.207, 0.207);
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
    $setup(A, posedge PC, 3.107);
    $hold(posedge PC, A, 3.499);
    $setup(A_N, posedge PC, 3.107);
    $hold(posedge PC, A_N, 3.499);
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
    (posedge PC => (Y +: 1'b1)) = (0.11, 0.11);
    (negedge PC => (Y +: 1'b0)) = (0.11, 0.11);
    (posedge PC => (Y_N +: 1'b1)) = (0.11, 0.11);
    (negedge PC => (Y_N +: 1'b0)) = (0.11, 0.11);
    $setup(A, posedge PC, 3.103);
    $hold(posedge PC, A, 3.456);
    $setup(A_N, posedge PC, 3.103);
    $hold(posedge PC, A_N, 3.456);
    $setup(B, posedge PC, 3.103);
    $hold(posedge PC, B, 3.456);
    $setup(B_N, posedge PC, 3.103);
    $hold(posedge PC, B_N, 3.456);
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
    (posedge PC => (Y +: 1'b1)) = (0.129, 0.129);
    (negedge PC => (Y +: 1'b0)) = (0.129, 0.129);
    (posedge PC => (Y_N +: 1'b1)) = (0.129, 0.129);
    (negedge PC => (Y_N +: 1'b0)) = (0.129, 0.129);
    $setup(A, posedge PC, 3.101);
    $hold(posedge PC, A, 3.469);
    $setup(A_N, posedge PC, 3.101);
    $hold(posedge PC, A_N, 3.469);
    $setup(B, posedge PC, 3.101);
    $hold(posedge PC, B, 3.469);
    $setup(B_N, posedge PC, 3.101);
    $hold(posedge PC, B_N, 3.469);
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
    (posedge PC => (Y +: 1'b1)) = (0.118, 0.118);
    (negedge PC => (Y +: 1'b0)) = (0.118, 0.118);
    (posedge PC => (Y_N +: 1'b1)) = (0.118, 0.118);
    (negedge PC => (Y_N +: 1'b0)) = (0.118, 0.118);
    $setup(A, posedge PC, 3.09);
    $hold(posedge PC, A, 3.458);
    $setup(A_N, posedge PC, 3.09);
    $hold(posedge PC, A_N, 3.458);
    $setup(B, posedge PC, 3.09);
    $hold(posedge PC, B, 3.458);
    $setup(B_N, posedge PC, 3.09);
    $hold(posedge PC, B_N, 3.458);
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
    (posedge PC => (Y +: 1'b1)) = (0.144, 0.144);
    (negedge PC => (Y +: 1'b0)) = (0.144, 0.144);
    (posedge PC => (Y_N +: 1'b1)) = (0.144, 0.144);
    (negedge PC => (Y_N +: 1'b0)) = (0.144, 0.144);
    $setup(A0, posedge PC, 3.09);
    $hold(posedge PC, A0, 3.475);
    $setup(A0_N, posedge PC, 3.09);
    $hold(posedge PC, A0_N, 3.475);
    $setup(A1, posedge PC, 3.09);
    $hold(posedge PC, A1, 3.475);
    $setup(A1_N, posedge PC, 3.09);
    $hold(posedge PC, A1_N, 3.475);
    $setup(S, posedge PC, 3.09);
    $hold(posedge PC, S, 3.475);
    $setup(S_N, posedge PC, 3.09);
    $hold(posedge PC, S_N, 3.475);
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
    (posedge PC => (Y +: 1'b1)) = (0.203, 0.203);
    (negedge PC => (Y +: 1'b0)) = (0.203, 0.203);
    (posedge PC => (Y_N +: 1'b1)) = (0.203, 0.203);
    (negedge PC => (Y_N +: 1'b0)) = (0.203, 0.203);
    $setup(A1, posedge PC, 3.095);
    $hold(posedge PC, A1, 3.471);
    $setup(A1_N, posedge PC, 3.095);
    $hold(posedge PC, A1_N, 3.471);
    $setup(A2, posedge PC, 3.095);
    $hold(posedge PC, A2, 3.471);
    $setup(A2_N, posedge PC, 3.095);
    $hold(posedge PC, A2_N, 3.471);
    $setup(B1, posedge PC, 3.095);
    $hold(posedge PC, B1, 3.471);
    $setup(B1_N, posedge PC, 3.095);
    $hold(posedge PC, B1_N, 3.471);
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
    (posedge PC => (Y +: 1'b1)) = (0.406, 0.406);
    (negedge PC => (Y +: 1'b0)) = (0.406, 0.406);
    (posedge PC => (Y_N +: 1'b1)) = (0.406, 0.406);
    (negedge PC => (Y_N +: 1'b0)) = (0.406, 0.406);
    $setup(A, posedge PC, 3.089);
    $hold(posedge PC, A, 3.465);
    $setup(A_N, posedge PC, 3.089);
    $hold(posedge PC, A_N, 3.465);
    $setup(B, posedge PC, 3.089);
    $hold(posedge PC, B, 3.465);
    $setup(B_N, posedge PC, 3.089);
    $hold(posedge PC, B_N, 3.465);
    $setup(C, posedge PC, 3.089);
    $hold(posedge PC, C, 3.465);
    $setup(C_N, posedge PC, 3.089);
    $hold(posedge PC, C_N, 3.465);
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
    (posedge PC => (Y +: 1'b1)) = (0.204, 0.204);
    (negedge PC => (Y +: 1'b0)) = (0.204, 0.204);
    (posedge PC => (Y_N +: 1'b1)) = (0.204, 0.204);
    (negedge PC => (Y_N +: 1'b0)) = (0.204, 0.204);
    $setup(A, posedge PC, 3.083);
    $hold(posedge PC, A, 3.499);
    $setup(A_N, posedge PC, 3.083);
    $hold(posedge PC, A_N, 3.499);
    $setup(B, posedge PC, 3.083);
    $hold(posedge PC, B, 3.499);
    $setup(B_N, posedge PC, 3.083);
    $hold(posedge PC, B_N, 3.499);
    $setup(C, posedge PC, 3.083);
    $hold(posedge PC, C, 3.499);
    $setup(C_N, posedge PC, 3.083);
    $hold(posedge PC, C_N, 3.499);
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
    (posedge PC => (SUM +: 1'b1)) = (0.284, 0.284);
    (negedge PC => (SUM +: 1'b0)) = (0.284, 0.284);
    (posedge PC => (SUM_N +: 1'b1)) = (0.284, 0.284);
    (negedge PC => (SUM_N +: 1'b0)) = (0.284, 0.284);
    (posedge PC => (COUT +: 1'b1)) = (0.284, 0.284);
    (negedge PC => (COUT +: 1'b0)) = (0.284, 0.284);
    (posedge PC => (COUT_N +: 1'b1)) = (0.284, 0.284);
    (negedge PC => (COUT_N +: 1'b0)) = (0.284, 0.284);
    $setup(A, posedge PC, 3.032);
    $hold(posedge PC, A, 3.622);
    $setup(A_N, posedge PC, 3.032);
    $hold(posedge PC, A_N, 3.622);
    $setup(B, posedge PC, 3.032);
    $hold(posedge PC, B, 3.622);
    $setup(B_N, posedge PC, 3.032);
    $hold(posedge PC, B_N, 3.622);
    $setup(CIN, posedge PC, 3.032);
    $hold(posedge PC, CIN, 3.622);
    $setup(CIN_N, posedge PC, 3.032);
    $hold(posedge PC, CIN_N, 3.622);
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
    (posedge PC => (Y +: 1'b1)) = (0.045, 0.045);
    (negedge PC => (Y +: 1'b0)) = (0.045, 0.045);
    (posedge PC => (Y_N +: 1'b1)) = (0.045, 0.045);
    (negedge PC => (Y_N +: 1'b0)) = (0.045, 0.045);
    $setup(D, posedge PC, 4.585);
    $hold(posedge PC, D, 8.064);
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
    (A => Q) = (0.572, 0.572);
    (A_N => Q) = (0.572, 0.572);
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
    $setup(A, posedge PC, 3.102);
    $hold(posedge PC, A, 3.516);
    $setup(A_N, posedge PC, 3.102);
    $hold(posedge PC, A_N, 3.516);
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
