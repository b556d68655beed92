`timescale 1ns/1ps
// the stimulus of review_record_hold.sp at 50% points: A0 high through the precharge,
// CLK rises at 1.0 ns and A0 falls at 1.15 ns
module review_record_hold_tb;
  reg clk = 1'b0, a0 = 1'b1;
  wire z;

  isb_dor8_ss_1 dut (.A0(a0), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                     .CLK(clk), .Z(z));

  initial begin
    #1.0 clk = 1'b1;
    #0.15 a0 = 1'b0;
    #3.0 $display("z_end=%b", z);
    $finish;
  end
endmodule
