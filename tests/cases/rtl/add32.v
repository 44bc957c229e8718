module add32(input [31:0] a, b, input ci, output [31:0] s, output co); assign {co, s} = a + b + ci; endmodule
