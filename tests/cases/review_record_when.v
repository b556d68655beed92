module review_record_when (CLK, D0, D1, Q);
  input CLK, D0, D1;
  output Q;
  wire z, high;

  sg13g2_tiehi tie (.L_HI(high));
  isb_dor8_ss_1 final (.A0(D0), .A1(high), .A2(high), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                       .CLK(CLK), .Z(z));
  sg13g2_dfrbpq_1 flop (.D(z), .CLK(CLK), .RESET_B(D1), .Q(Q));
endmodule
