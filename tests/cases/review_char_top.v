module review_char_top (CLK, A0, A1, Z);
  input CLK, A0, A1;
  output Z;
  isb_dor8_ss_1 final_stage (.A0(A0), .A1(A1), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                             .CLK(CLK), .Z(Z));
endmodule
