// Four-phase chain of busizer cell models: two static inputs enter through
// conv on PC0, meet in a full adder on PC1, pass buffers on PC2 and PC3, and
// leave through sense latches. Each cycle a new vector goes in; the sum and
// carry must be on the sense outputs while PC3 of that cycle is high.
`timescale 1ns / 1ps
module chain_tb;
  reg PC0 = 0, PC1 = 0, PC2 = 0, PC3 = 0;
  reg a = 0, b = 0, c = 0;
  parameter T = 40;
  // phase k is high from k*T/4 (+T/8) for half a period: evaluate+hold
  initial begin #(T/8);         forever begin PC0 = 1; #(T/2); PC0 = 0; #(T/2); end end
  initial begin #(T/8 + T/4);   forever begin PC1 = 1; #(T/2); PC1 = 0; #(T/2); end end
  initial begin #(T/8 + T/2);   forever begin PC2 = 1; #(T/2); PC2 = 0; #(T/2); end end
  initial begin #(T/8 + 3*T/4); forever begin PC3 = 1; #(T/2); PC3 = 0; #(T/2); end end
  wire A, A_N, B, B_N, C, C_N, S1, S1_N, C1, C1_N, S2, S2_N, C2, C2_N, S3, S3_N, C3, C3_N, SQ, CQ;
  busizer__conv_1 ua (.D(a), .Y(A), .Y_N(A_N), .PC(PC0));
  busizer__conv_1 ub (.D(b), .Y(B), .Y_N(B_N), .PC(PC0));
  busizer__conv_1 uc (.D(c), .Y(C), .Y_N(C_N), .PC(PC0));
  busizer__pfal_fa_1 ufa (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CIN(C), .CIN_N(C_N),
                       .SUM(S1), .SUM_N(S1_N), .COUT(C1), .COUT_N(C1_N), .PC(PC1));
  busizer__pfal_buf_1 us2 (.A(S1), .A_N(S1_N), .Y(S2), .Y_N(S2_N), .PC(PC2));
  busizer__pfal_buf_1 uc2 (.A(C1), .A_N(C1_N), .Y(C2), .Y_N(C2_N), .PC(PC2));
  busizer__pfal_buf_1 us3 (.A(S2), .A_N(S2_N), .Y(S3), .Y_N(S3_N), .PC(PC3));
  busizer__pfal_buf_1 uc3 (.A(C2), .A_N(C2_N), .Y(C3), .Y_N(C3_N), .PC(PC3));
  busizer__sense_1 uss (.A(S3), .A_N(S3_N), .Q(SQ));
  busizer__sense_1 ucs (.A(C3), .A_N(C3_N), .Q(CQ));
  integer k, errors = 0, checked = 0;
  reg [2:0] v;
  initial begin
    for (k = 0; k < 16; k = k + 1) begin
      v = (k * 5 + 3) % 8;
      {a, b, c} = v;              // while PC0 is low: conv samples it at the next PC0 rise
      #(7*T/8 + 2);               // PC3 high: the sense latches hold this vector's result
      if (SQ !== (^v) || CQ !== ((v[2] & v[1]) | (v[2] & v[0]) | (v[1] & v[0]))) begin
        $display("MISMATCH vector %b: SQ=%b CQ=%b", v, SQ, CQ);
        errors = errors + 1;
      end
      checked = checked + 1;
      #(T/8 - 2);
    end
    $display("checked %0d vectors, %0d errors", checked, errors);
    $finish;
  end
endmodule
