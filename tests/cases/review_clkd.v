module review_clkd (CLK, TAG, D, Z, ZG, Q);
  input CLK, TAG, D;
  output Z, ZG, Q;
  wire late, clkd;

  sg13g2_dlygate4sd3_1 delay (.A(CLK), .X(late));
  sg13g2_or2_1 clkd_or (.A(CLK), .B(late), .X(clkd));
  review_dcmp final_fl (.A0(TAG), .CLK(clkd), .Z(Z));
  review_dcmp_group final_group (.A0(TAG), .CLK(clkd), .Z(ZG));
  review_latch capture (.D(D), .CLK(clkd), .Q(Q));
endmodule
