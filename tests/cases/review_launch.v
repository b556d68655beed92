module review_launch (CLK, TAG_FALL, TAG_LATE, TAG_VIRTUAL, D, Z0, Z1, Z2, Z3);
  input CLK, TAG_FALL, TAG_LATE, TAG_VIRTUAL, D;
  output Z0, Z1, Z2, Z3;
  wire high, q, qn;

  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbp_1 launch (.CLK(CLK), .D(D), .RESET_B(high), .Q(q), .Q_N(qn));
  review_dcmp part_ff (.A0(q), .CLK(CLK), .Z(Z0));
  review_dcmp part_fall (.A0(TAG_FALL), .CLK(CLK), .Z(Z1));
  review_dcmp part_late (.A0(TAG_LATE), .CLK(CLK), .Z(Z2));
  review_dcmp part_virtual (.A0(TAG_VIRTUAL), .CLK(CLK), .Z(Z3));
endmodule
