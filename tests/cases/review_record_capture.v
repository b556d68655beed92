module review_record_capture (CLK, D0, D1, Q);
  input CLK, D0, D1;
  output Q;
  wire z;

  isb_dor8_ss_1 final (.A0(D0), .A1(D1), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                       .CLK(CLK), .Z(z));
  sg13g2_dlhq_1 capture (.D(z), .GATE(CLK), .Q(Q));
endmodule
