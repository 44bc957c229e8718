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
    (posedge PC => (Y +: 1'b1)) = (0.037, 0.037);
    (negedge PC => (Y +: 1'b0)) = (0.037, 0.037);
    (posedge PC => (Y_N +: 1'b1)) = (0.037, 0.037);
    (negedge PC => (Y_N +: 1'b0)) = (0.037, 0.037);
    $setup(A, posedge PC, 3.113);
    $hold(posedge PC, A, 3.415);
    $setup(A_N, posedge PC, 3.113);
    $hold(posedge PC, A_N, 3.415);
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
    (posedge PC => (Y +: 1'b1)) = (0.098, 0.098);
    (negedge PC => (Y +: 1'b0)) = (0.098, 0.098);
    (posedge PC => (Y_N +: 1'b1)) = (0.098, 0.098);
    (negedge PC => (Y_N +: 1'b0)) = (0.098, 0.098);
    $setup(A, posedge PC, 3.11);
    $hold(posedge PC, A, 3.392);
    $setup(A_N, posedge PC, 3.11);
    $hold(posedge PC, A_N, 3.392);
    $setup(B, posedge PC, 3.11);
    $hold(posedge PC, B, 3.392);
    $setup(B_N, posedge PC, 3.11);
    $hold(posedge PC, B_N, 3.392);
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
    (posedge PC => (Y +: 1'b1)) = (0.116, 0.116);
    (negedge PC => (Y +: 1'b0)) = (0.116, 0.116);
    (posedge PC => (Y_N +: 1'b1)) = (0.116, 0.116);
    (negedge PC => (Y_N +: 1'b0)) = (0.116, 0.116);
    $setup(A, posedge PC, 3.109);
    $hold(posedge PC, A, 3.402);
    $setup(A_N, posedge PC, 3.109);
    $hold(posedge PC, A_N, 3.402);
    $setup(B, posedge PC, 3.109);
    $hold(posedge PC, B, 3.402);
    $setup(B_N, posedge PC, 3.109);
    $hold(posedge PC, B_N, 3.402);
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
    (posedge PC => (Y +: 1'b1)) = (0.102, 0.102);
    (negedge PC => (Y +: 1'b0)) = (0.102, 0.102);
    (posedge PC => (Y_N +: 1'b1)) = (0.102, 0.102);
    (negedge PC => (Y_N +: 1'b0)) = (0.102, 0.102);
    $setup(A, posedge PC, 3.102);
    $hold(posedge PC, A, 3.393);
    $setup(A_N, posedge PC, 3.102);
    $hold(posedge PC, A_N, 3.393);
    $setup(B, posedge PC, 3.102);
    $hold(posedge PC, B, 3.393);
    $setup(B_N, posedge PC, 3.102);
    $hold(posedge PC, B_N, 3.393);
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
    (posedge PC => (Y +: 1'b1)) = (0.131, 0.131);
    (negedge PC => (Y +: 1'b0)) = (0.131, 0.131);
    (posedge PC => (Y_N +: 1'b1)) = (0.131, 0.131);
    (negedge PC => (Y_N +: 1'b0)) = (0.131, 0.131);
    $setup(A0, posedge PC, 3.097);
    $hold(posedge PC, A0, 3.398);
    $setup(A0_N, posedge PC, 3.097);
    $hold(posedge PC, A0_N, 3.398);
    $setup(A1, posedge PC, 3.097);
    $hold(posedge PC, A1, 3.398);
    $setup(A1_N, posedge PC, 3.097);
    $hold(posedge PC, A1_N, 3.398);
    $setup(S, posedge PC, 3.097);
    $hold(posedge PC, S, 3.398);
    $setup(S_N, posedge PC, 3.097);
    $hold(posedge PC, S_N, 3.398);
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
    (posedge PC => (Y +: 1'b1)) = (0.18, 0.18);
    (negedge PC => (Y +: 1'b0)) = (0.18, 0.18);
    (posedge PC => (Y_N +: 1'b1)) = (0.18, 0.18);
    (negedge PC => (Y_N +: 1'b0)) = (0.18, 0.18);
    $setup(A1, posedge PC, 3.099);
    $hold(posedge PC, A1, 3.397);
    $setup(A1_N, posedge PC, 3.099);
    $hold(posedge PC, A1_N, 3.397);
    $setup(A2, posedge PC, 3.099);
    $hold(posedge PC, A2, 3.397);
    $setup(A2_N, posedge PC, 3.099);
    $hold(posedge PC, A2_N, 3.397);
    $setup(B1, posedge PC, 3.099);
    $hold(posedge PC, B1, 3.397);
    $setup(B1_N, posedge PC, 3.099);
    $hold(posedge PC, B1_N, 3.397);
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
    $setup(A, posedge PC, 3.088);
    $hold(posedge PC, A, 3.396);
    $setup(A_N, posedge PC, 3.088);
    $hold(posedge PC, A_N, 3.396);
    $setup(B, posedge PC, 3.088);
    $hold(posedge PC, B, 3.396);
    $setup(B_N, posedge PC, 3.088);
    $hold(posedge PC, B_N, 3.396);
    $setup(C, posedge PC, 3.088);
    $hold(posedge PC, C, 3.396);
    $setup(C_N, posedge PC, 3.088);
    $hold(posedge PC, C_N, 3.396);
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
    (posedge PC => (Y +: 1'b1)) = (0.171, 0.171);
    (negedge PC => (Y +: 1'b0)) = (0.171, 0.171);
    (posedge PC => (Y_N +: 1'b1)) = (0.171, 0.171);
    (negedge PC => (Y_N +: 1'b0)) = (0.171, 0.171);
    $setup(A, posedge PC, 3.088);
    $hold(posedge PC, A, 3.414);
    $setup(A_N, posedge PC, 3.088);
    $hold(posedge PC, A_N, 3.414);
    $setup(B, posedge PC, 3.088);
    $hold(posedge PC, B, 3.414);
    $setup(B_N, posedge PC, 3.088);
    $hold(posedge PC, B_N, 3.414);
    $setup(C, posedge PC, 3.088);
    $hold(posedge PC, C, 3.414);
    $setup(C_N, posedge PC, 3.088);
    $hold(posedge PC, C_N, 3.414);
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
    (posedge PC => (SUM +: 1'b1)) = (0.297, 0.297);
    (negedge PC => (SUM +: 1'b0)) = (0.297, 0.297);
    (posedge PC => (SUM_N +: 1'b1)) = (0.297, 0.297);
    (negedge PC => (SUM_N +: 1'b0)) = (0.297, 0.297);
    (posedge PC => (COUT +: 1'b1)) = (0.297, 0.297);
    (negedge PC => (COUT +: 1'b0)) = (0.297, 0.297);
    (posedge PC => (COUT_N +: 1'b1)) = (0.297, 0.297);
    (negedge PC => (COUT_N +: 1'b0)) = (0.297, 0.297);
    $setup(A, posedge PC, 3.04);
    $hold(posedge PC, A, 3.481);
    $setup(A_N, posedge PC, 3.04);
    $hold(posedge PC, A_N, 3.481);
    $setup(B, posedge PC, 3.04);
    $hold(posedge PC, B, 3.481);
    $setup(B_N, posedge PC, 3.04);
    $hold(posedge PC, B_N, 3.481);
    $setup(CIN, posedge PC, 3.04);
    $hold(posedge PC, CIN, 3.481);
    $setup(CIN_N, posedge PC, 3.04);
    $hold(posedge PC, CIN_N, 3.481);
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
    (posedge PC => (Y +: 1'b1)) = (0.039, 0.039);
    (negedge PC => (Y +: 1'b0)) = (0.039, 0.039);
    (posedge PC => (Y_N +: 1'b1)) = (0.039, 0.039);
    (negedge PC => (Y_N +: 1'b0)) = (0.039, 0.039);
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
    (A => Q) = (0.588, 0.588);
    (A_N => Q) = (0.588, 0.588);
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
    (posedge PC => (Y +: 1'b1)) = (0.037, 0.037);
    (negedge PC => (Y +: 1'b0)) = (0.037, 0.037);
    (posedge PC => (Y_N +: 1'b1)) = (0.037, 0.037);
    (negedge PC => (Y_N +: 1'b0)) = (0.037, 0.037);
    $setup(A, posedge PC, 3.11);
    $hold(posedge PC, A, 3.437);
    $setup(A_N, posedge PC, 3.11);
    $hold(posedge PC, A_N, 3.437);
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
