`timescale 1ns/1ps
// every input falls 20 ps before CLK rises, against a setup of 194.6 ps in the typical library
module review_char_late_fall;
  reg CLK = 1'b0;
  reg [7:0] A = 8'hff;
  wire Z;
  isb_dor8_ss_1 dut (.A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .A4(A[4]), .A5(A[5]), .A6(A[6]), .A7(A[7]),
                     .CLK(CLK), .Z(Z));
  initial begin
    #2 A = 8'h00;
    #0.02 CLK = 1'b1;
    #1 $display("after_late_fall Z=%b", Z);
    $finish;
  end
endmodule
