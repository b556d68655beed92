module review_record_holdcheck (CLK, D, Z);
  input CLK, D;
  output Z;
  wire q;

  sg13g2_dfrbpq_1 launch (.D(D), .CLK(CLK), .RESET_B(1'b1), .Q(q));
  isb_dor8_ss_1 dut (.A0(q), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
                     .CLK(CLK), .Z(Z));
endmodule
