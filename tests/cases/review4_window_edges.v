`timescale 1ns/1ps
module review4_window_edges;
  reg [3:0] a, b;
  reg clk;
  wire z;
  integer offset;
  reg [8*16-1:0] kind;

  isb_dcmp4_ss_1 dut (.A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .B0(b[0]), .B1(b[1]), .B2(b[2]), .B3(b[3]),
                      .CLK(clk), .Z(z));

  // CLK rises at 10 ns and falls at 12 ns; one edge of bit 0 comes offset ps from the edge the case names
  initial begin
    if (!$value$plusargs("case=%s", kind) || !$value$plusargs("offset=%d", offset)) begin
      $display("FAIL: +case and +offset are needed");
      $finish;
    end
    clk = 0;
    a = 4'b0000;
    b = 4'b1111;
    if (kind == "late_fall") begin
      // every bit mismatched in precharge, B falling to a match after the CLK rise
      #10 clk = 1;
      #(offset / 1000.0) b[0] = 0;
      b[3:1] = 3'b000;
    end else if (kind == "early_end") begin
      // every bit matched, A0 leaving the match before the CLK fall
      b = 4'b0000;
      #10 clk = 1;
      #(2.0 - offset / 1000.0) a[0] = 1;
    end else begin
      $display("FAIL: unknown case");
      $finish;
    end
  end

  initial begin
    #11.99 $display("SAMPLE evaluation %b", z);
    #0.01 clk = 0;
    #0.5 $display("SAMPLE precharge %b", z);
    $finish;
  end
endmodule
