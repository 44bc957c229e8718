// Exhaustive, pipelined gate-level bench of the synthesized add8 netlist
// (busizer synth) against the RTL itself, renamed add8_rtl by the test.
// Four power-clock phases as in tests/cases/verilog/chain_tb.v; a new
// vector {ci, b, a} goes in every period (all 2^17 of them), and at the
// start of each period the sense outputs must hold the result of the
// vector applied LAT periods earlier (LAT = depth / 4 + 1, set by the test).
`timescale 1ns / 1ps
module add8_tb;
  parameter LAT = 3;
  parameter T = 40;
  parameter N = 1 << 17;
  reg PC0 = 0, PC1 = 0, PC2 = 0, PC3 = 0;
  // phase k is high from k*T/4 (+T/8) for half a period: evaluate+hold
  initial begin #(T/8);         forever begin PC0 = 1; #(T/2); PC0 = 0; #(T/2); end end
  initial begin #(T/8 + T/4);   forever begin PC1 = 1; #(T/2); PC1 = 0; #(T/2); end end
  initial begin #(T/8 + T/2);   forever begin PC2 = 1; #(T/2); PC2 = 0; #(T/2); end end
  initial begin #(T/8 + 3*T/4); forever begin PC3 = 1; #(T/2); PC3 = 0; #(T/2); end end

  reg [7:0] a = 0, b = 0;
  reg ci = 0;
  wire [7:0] s, rs;
  wire co, rco;
  add8 dut (.a_0(a[0]), .a_1(a[1]), .a_2(a[2]), .a_3(a[3]), .a_4(a[4]), .a_5(a[5]), .a_6(a[6]), .a_7(a[7]),
            .b_0(b[0]), .b_1(b[1]), .b_2(b[2]), .b_3(b[3]), .b_4(b[4]), .b_5(b[5]), .b_6(b[6]), .b_7(b[7]),
            .ci(ci),
            .s_0(s[0]), .s_1(s[1]), .s_2(s[2]), .s_3(s[3]), .s_4(s[4]), .s_5(s[5]), .s_6(s[6]), .s_7(s[7]),
            .co(co), .PC0(PC0), .PC1(PC1), .PC2(PC2), .PC3(PC3));
  add8_rtl ref (.a(a), .b(b), .ci(ci), .s(rs), .co(rco));

  reg [8:0] want [0:LAT];           // results in flight, indexed by vector mod LAT+1
  integer k, errors = 0, checked = 0;
  initial begin
    for (k = 0; k < N + LAT; k = k + 1) begin
      // period k starts here; PC0 rises T/8 later and conv samples the inputs
      if (k >= LAT) begin
        if ({co, s} !== want[(k - LAT) % (LAT + 1)]) begin
          if (errors < 5)
            $display("MISMATCH vector %0d: got %b, want %b", k - LAT, {co, s}, want[(k - LAT) % (LAT + 1)]);
          errors = errors + 1;
        end
        checked = checked + 1;
      end
      if (k < N) begin
        {ci, b, a} = k;
        #0 want[k % (LAT + 1)] = {rco, rs};
      end
      #(T);
    end
    $display("checked %0d vectors, %0d errors", checked, errors);
    $finish;
  end
endmodule
