module review_record_pulse (CLK, D0, Z, ZF);
  input CLK, D0;
  output Z, ZF;

  isb_dor8_ss_1 stack (.A0(D0), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                       .CLK(CLK), .Z(Z));
  isb_dor8_fl_1 footless (.A0(D0), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                          .CLK(CLK), .Z(ZF));
endmodule
