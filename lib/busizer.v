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
    (A => Y) = (0.224, 0.224);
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
    (posedge PC => (Y +: 1'b1)) = (0.046, 0.046);
    (negedge PC => (Y +: 1'b0)) = (0.046, 0.046);
    (posedge PC => (Y_N +: 1'b1)) = (0.046, 0.046);
    (negedge PC => (Y_N +: 1'b0)) = (0.046, 0.046);
    $setup(A, posedge PC, 3.116);
    $hold(posedge PC, A, 3.407);
    $setup(A_N, posedge PC, 3.116);
    $hold(posedge PC, A_N, 3.407);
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
    $setup(A, posedge PC, 3.118);
    $hold(posedge PC, A, 3.4);
    $setup(A_N, posedge PC, 3.118);
    $hold(posedge PC, A_N, 3.4);
    $setup(B, posedge PC, 3.118);
    $hold(posedge PC, B, 3.4);
    $setup(B_N, posedge PC, 3.118);
    $hold(posedge PC, B_N, 3.4);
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
    (posedge PC => (Y +: 1'b1)) = (0.15, 0.15);
    (negedge PC => (Y +: 1'b0)) = (0.15, 0.15);
    (posedge PC => (Y_N +: 1'b1)) = (0.15, 0.15);
    (negedge PC => (Y_N +: 1'b0)) = (0.15, 0.15);
    $setup(A, posedge PC, 3.117);
    $hold(posedge PC, A, 3.398);
    $setup(A_N, posedge PC, 3.117);
    $hold(posedge PC, A_N, 3.398);
    $setup(B, posedge PC, 3.117);
    $hold(posedge PC, B, 3.398);
    $setup(B_N, posedge PC, 3.117);
    $hold(posedge PC, B_N, 3.398);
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
    $setup(A, posedge PC, 3.115);
    $hold(posedge PC, A, 3.457);
    $setup(A_N, posedge PC, 3.115);
    $hold(posedge PC, A_N, 3.457);
    $setup(B, posedge PC, 3.115);
    $hold(posedge PC, B, 3.457);
    $setup(B_N, posedge PC, 3.115);
    $hold(posedge PC, B_N, 3.457);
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
    (posedge PC => (Y +: 1'b1)) = (0.212, 0.212);
    (negedge PC => (Y +: 1'b0)) = (0.212, 0.212);
    (posedge PC => (Y_N +: 1'b1)) = (0.212, 0.212);
    (negedge PC => (Y_N +: 1'b0)) = (0.212, 0.212);
    $setup(A0, posedge PC, 3.11);
    $hold(posedge PC, A0, 3.393);
    $setup(A0_N, posedge PC, 3.11);
    $hold(posedge PC, A0_N, 3.393);
    $setup(A1, posedge PC, 3.11);
    $hold(posedge PC, A1, 3.393);
    $setup(A1_N, posedge PC, 3.11);
    $hold(posedge PC, A1_N, 3.393);
    $setup(S, posedge PC, 3.11);
    $hold(posedge PC, S, 3.393);
    $setup(S_N, posedge PC, 3.11);
    $hold(posedge PC, S_N, 3.393);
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
    (posedge PC => (Y +: 1'b1)) = (0.348, 0.348);
    (negedge PC => (Y +: 1'b0)) = (0.348, 0.348);
    (posedge PC => (Y_N +: 1'b1)) = (0.348, 0.348);
    (negedge PC => (Y_N +: 1'b0)) = (0.348, 0.348);
    $setup(A1, posedge PC, 3.115);
    $hold(posedge PC, A1, 3.4);
    $setup(A1_N, posedge PC, 3.115);
    $hold(posedge PC, A1_N, 3.4);
    $setup(A2, posedge PC, 3.115);
    $hold(posedge PC, A2, 3.4);
    $setup(A2_N, posedge PC, 3.115);
    $hold(posedge PC, A2_N, 3.4);
    $setup(B1, posedge PC, 3.115);
    $hold(posedge PC, B1, 3.4);
    $setup(B1_N, posedge PC, 3.115);
    $hold(posedge PC, B1_N, 3.4);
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
    (posedge PC => (Y +: 1'b1)) = (0.734, 0.734);
    (negedge PC => (Y +: 1'b0)) = (0.734, 0.734);
    (posedge PC => (Y_N +: 1'b1)) = (0.734, 0.734);
    (negedge PC => (Y_N +: 1'b0)) = (0.734, 0.734);
    $setup(A, posedge PC, 3.113);
    $hold(posedge PC, A, 3.427);
    $setup(A_N, posedge PC, 3.113);
    $hold(posedge PC, A_N, 3.427);
    $setup(B, posedge PC, 3.113);
    $hold(posedge PC, B, 3.427);
    $setup(B_N, posedge PC, 3.113);
    $hold(posedge PC, B_N, 3.427);
    $setup(C, posedge PC, 3.113);
    $hold(posedge PC, C, 3.427);
    $setup(C_N, posedge PC, 3.113);
    $hold(posedge PC, C_N, 3.427);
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
    (posedge PC => (Y +: 1'b1)) = (0.615, 0.615);
    (negedge PC => (Y +: 1'b0)) = (0.615, 0.615);
    (posedge PC => (Y_N +: 1'b1)) = (0.615, 0.615);
    (negedge PC => (Y_N +: 1'b0)) = (0.615, 0.615);
    $setup(A, posedge PC, 3.115);
    $hold(posedge PC, A, 3.475);
    $setup(A_N, posedge PC, 3.115);
    $hold(posedge PC, A_N, 3.475);
    $setup(B, posedge PC, 3.115);
    $hold(posedge PC, B, 3.475);
    $setup(B_N, posedge PC, 3.115);
    $hold(posedge PC, B_N, 3.475);
    $setup(C, posedge PC, 3.115);
    $hold(posedge PC, C, 3.475);
    $setup(C_N, posedge PC, 3.115);
    $hold(posedge PC, C_N, 3.475);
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
    (posedge PC => (SUM +: 1'b1)) = (0.958, 0.958);
    (negedge PC => (SUM +: 1'b0)) = (0.958, 0.958);
    (posedge PC => (SUM_N +: 1'b1)) = (0.958, 0.958);
    (negedge PC => (SUM_N +: 1'b0)) = (0.958, 0.958);
    (posedge PC => (COUT +: 1'b1)) = (0.958, 0.958);
    (negedge PC => (COUT +: 1'b0)) = (0.958, 0.958);
    (posedge PC => (COUT_N +: 1'b1)) = (0.958, 0.958);
    (negedge PC => (COUT_N +: 1'b0)) = (0.958, 0.958);
    $setup(A, posedge PC, 9.91);
    $hold(posedge PC, A, 10.463);
    $setup(A_N, posedge PC, 9.91);
    $hold(posedge PC, A_N, 10.463);
    $setup(B, posedge PC, 9.91);
    $hold(posedge PC, B, 10.463);
    $setup(B_N, posedge PC, 9.91);
    $hold(posedge PC, B_N, 10.463);
    $setup(CIN, posedge PC, 9.91);
    $hold(posedge PC, CIN, 10.463);
    $setup(CIN_N, posedge PC, 9.91);
    $hold(posedge PC, CIN_N, 10.463);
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
    (A => Q) = (0.585, 0.585);
    (A_N => Q) = (0.585, 0.585);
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
    (posedge PC => (Y +: 1'b1)) = (0.039, 0.039);
    (negedge PC => (Y +: 1'b0)) = (0.039, 0.039);
    (posedge PC => (Y_N +: 1'b1)) = (0.039, 0.039);
    (negedge PC => (Y_N +: 1'b0)) = (0.039, 0.039);
    $setup(A, posedge PC, 3.11);
    $hold(posedge PC, A, 3.445);
    $setup(A_N, posedge PC, 3.11);
    $hold(posedge PC, A_N, 3.445);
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
    (posedge PC => (Y +: 1'b1)) = (0.262, 0.262);
    (negedge PC => (Y +: 1'b0)) = (0.262, 0.262);
    (posedge PC => (Y_N +: 1'b1)) = (0.262, 0.262);
    (negedge PC => (Y_N +: 1'b0)) = (0.262, 0.262);
    $setup(A, posedge PC, 3.112);
    $hold(posedge PC, A, 3.378);
    $setup(A_N, posedge PC, 3.112);
    $hold(posedge PC, A_N, 3.378);
    $setup(B, posedge PC, 3.112);
    $hold(posedge PC, B, 3.378);
    $setup(B_N, posedge PC, 3.112);
    $hold(posedge PC, B_N, 3.378);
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
    (posedge PC => (Y +: 1'b1)) = (0.232, 0.232);
    (negedge PC => (Y +: 1'b0)) = (0.232, 0.232);
    (posedge PC => (Y_N +: 1'b1)) = (0.232, 0.232);
    (negedge PC => (Y_N +: 1'b0)) = (0.232, 0.232);
    $setup(A, posedge PC, 3.118);
    $hold(posedge PC, A, 3.395);
    $setup(A_N, posedge PC, 3.118);
    $hold(posedge PC, A_N, 3.395);
    $setup(B, posedge PC, 3.118);
    $hold(posedge PC, B, 3.395);
    $setup(B_N, posedge PC, 3.118);
    $hold(posedge PC, B_N, 3.395);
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
    (posedge PC => (Y +: 1'b1)) = (0.216, 0.216);
    (negedge PC => (Y +: 1'b0)) = (0.216, 0.216);
    (posedge PC => (Y_N +: 1'b1)) = (0.216, 0.216);
    (negedge PC => (Y_N +: 1'b0)) = (0.216, 0.216);
    $setup(A, posedge PC, 3.116);
    $hold(posedge PC, A, 3.463);
    $setup(A_N, posedge PC, 3.116);
    $hold(posedge PC, A_N, 3.463);
    $setup(B, posedge PC, 3.116);
    $hold(posedge PC, B, 3.463);
    $setup(B_N, posedge PC, 3.116);
    $hold(posedge PC, B_N, 3.463);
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
    (posedge PC => (Y +: 1'b1)) = (0.208, 0.208);
    (negedge PC => (Y +: 1'b0)) = (0.208, 0.208);
    (posedge PC => (Y_N +: 1'b1)) = (0.208, 0.208);
    (negedge PC => (Y_N +: 1'b0)) = (0.208, 0.208);
    $setup(A0, posedge PC, 3.111);
    $hold(posedge PC, A0, 3.397);
    $setup(A0_N, posedge PC, 3.111);
    $hold(posedge PC, A0_N, 3.397);
    $setup(A1, posedge PC, 3.111);
    $hold(posedge PC, A1, 3.397);
    $setup(A1_N, posedge PC, 3.111);
    $hold(posedge PC, A1_N, 3.397);
    $setup(S, posedge PC, 3.111);
    $hold(posedge PC, S, 3.397);
    $setup(S_N, posedge PC, 3.111);
    $hold(posedge PC, S_N, 3.397);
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
    (posedge PC => (Y +: 1'b1)) = (0.3, 0.3);
    (negedge PC => (Y +: 1'b0)) = (0.3, 0.3);
    (posedge PC => (Y_N +: 1'b1)) = (0.3, 0.3);
    (negedge PC => (Y_N +: 1'b0)) = (0.3, 0.3);
    $setup(A1, posedge PC, 3.117);
    $hold(posedge PC, A1, 3.393);
    $setup(A1_N, posedge PC, 3.117);
    $hold(posedge PC, A1_N, 3.393);
    $setup(A2, posedge PC, 3.117);
    $hold(posedge PC, A2, 3.393);
    $setup(A2_N, posedge PC, 3.117);
    $hold(posedge PC, A2_N, 3.393);
    $setup(B1, posedge PC, 3.117);
    $hold(posedge PC, B1, 3.393);
    $setup(B1_N, posedge PC, 3.117);
    $hold(posedge PC, B1_N, 3.393);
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
    (posedge PC => (Y +: 1'b1)) = (0.422, 0.422);
    (negedge PC => (Y +: 1'b0)) = (0.422, 0.422);
    (posedge PC => (Y_N +: 1'b1)) = (0.422, 0.422);
    (negedge PC => (Y_N +: 1'b0)) = (0.422, 0.422);
    $setup(A, posedge PC, 3.116);
    $hold(posedge PC, A, 3.426);
    $setup(A_N, posedge PC, 3.116);
    $hold(posedge PC, A_N, 3.426);
    $setup(B, posedge PC, 3.116);
    $hold(posedge PC, B, 3.426);
    $setup(B_N, posedge PC, 3.116);
    $hold(posedge PC, B_N, 3.426);
    $setup(C, posedge PC, 3.116);
    $hold(posedge PC, C, 3.426);
    $setup(C_N, posedge PC, 3.116);
    $hold(posedge PC, C_N, 3.426);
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
    (posedge PC => (Y +: 1'b1)) = (0.769, 0.769);
    (negedge PC => (Y +: 1'b0)) = (0.769, 0.769);
    (posedge PC => (Y_N +: 1'b1)) = (0.769, 0.769);
    (negedge PC => (Y_N +: 1'b0)) = (0.769, 0.769);
    $setup(A, posedge PC, 3.118);
    $hold(posedge PC, A, 3.487);
    $setup(A_N, posedge PC, 3.118);
    $hold(posedge PC, A_N, 3.487);
    $setup(B, posedge PC, 3.118);
    $hold(posedge PC, B, 3.487);
    $setup(B_N, posedge PC, 3.118);
    $hold(posedge PC, B_N, 3.487);
    $setup(C, posedge PC, 3.118);
    $hold(posedge PC, C, 3.487);
    $setup(C_N, posedge PC, 3.118);
    $hold(posedge PC, C_N, 3.487);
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
    (posedge PC => (SUM +: 1'b1)) = (0.586, 0.586);
    (negedge PC => (SUM +: 1'b0)) = (0.586, 0.586);
    (posedge PC => (SUM_N +: 1'b1)) = (0.586, 0.586);
    (negedge PC => (SUM_N +: 1'b0)) = (0.586, 0.586);
    (posedge PC => (COUT +: 1'b1)) = (0.586, 0.586);
    (negedge PC => (COUT +: 1'b0)) = (0.586, 0.586);
    (posedge PC => (COUT_N +: 1'b1)) = (0.586, 0.586);
    (negedge PC => (COUT_N +: 1'b0)) = (0.586, 0.586);
    $setup(A, posedge PC, 3.1);
    $hold(posedge PC, A, 3.563);
    $setup(A_N, posedge PC, 3.1);
    $hold(posedge PC, A_N, 3.563);
    $setup(B, posedge PC, 3.1);
    $hold(posedge PC, B, 3.563);
    $setup(B_N, posedge PC, 3.1);
    $hold(posedge PC, B_N, 3.563);
    $setup(CIN, posedge PC, 3.1);
    $hold(posedge PC, CIN, 3.563);
    $setup(CIN_N, posedge PC, 3.1);
    $hold(posedge PC, CIN_N, 3.563);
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
