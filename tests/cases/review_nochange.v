`timescale 1ns/1ps

// one compare bit in the plan's form: statetable behaviour and a $nochange window
module review_dcmp1 (input A0, input B0, input CLK, output reg Z);
  specify
    $nochange(posedge CLK, A0, 0.05, 0.02);
    $nochange(posedge CLK, B0, 0.05, 0.02);
  endspecify

  always @*
    if (!CLK)
      Z = 1'b0;
    else if (A0 ^ B0)
      Z = 1'b1;
endmodule

// A0 and B0 go from 0 to 1 together 150 ps after CLK rises, inside the window
module review_nochange_tb;
  reg A0 = 0, B0 = 0, CLK = 0;
  wire Z;

  review_dcmp1 dut (.A0(A0), .B0(B0), .CLK(CLK), .Z(Z));

  initial begin
    #1 CLK = 1;
    #0.15 A0 = 1;
    B0 = 1;
    #0.5 $display("Z after an edge inside the window: %b", Z);
    #0.35 CLK = 0;
    #1 $finish;
  end
endmodule
