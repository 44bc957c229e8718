// NAND2 by name: the and2 model with its rails exchanged, over every vector.
`timescale 1ns / 1ps
module nand2_tb;
  reg PC = 0, a = 0, b = 0;
  wire Y, Y_N;
  integer k, errors = 0;
  busizer__pfal_nand2_1 u (.A(a), .A_N(~a), .B(b), .B_N(~b), .Y(Y), .Y_N(Y_N), .PC(PC));
  initial begin
    for (k = 0; k < 4; k = k + 1) begin
      {a, b} = k;
      #5 PC = 1;
      #5 if (Y !== ~(a & b) || Y_N !== (a & b)) begin
        $display("MISMATCH a=%b b=%b Y=%b Y_N=%b", a, b, Y, Y_N);
        errors = errors + 1;
      end
      PC = 0;
      #5 if (Y !== 1'b0 || Y_N !== 1'b0) errors = errors + 1;
    end
    $display("nand2: %0d errors", errors);
    $finish;
  end
endmodule
