`timescale 1ns/1ps
// A0 is still high when CLK falls, which the footless input rule forbids; the transistors
// keep Z high (DYN about 0.2 V) until A0 falls, so the model must not show a clean precharge
module review_char_fl_rule;
  reg CLK = 1'b0, A0 = 1'b0;
  wire Z;
  isb_dor8_fl_1 dut (.A0(A0), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                     .CLK(CLK), .Z(Z));
  initial begin
    #1 CLK = 1'b1;
    #1 A0 = 1'b1;
    #1 CLK = 1'b0;
    #1 $display("low_with_leg_on Z=%b", Z);
    #1 A0 = 1'b0;
    #1 $display("low_after_leg_off Z=%b", Z);
    $finish;
  end
endmodule
