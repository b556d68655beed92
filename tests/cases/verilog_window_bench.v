`timescale 1ps/1ps

// runs one case (+case=NAME, with +offset=PS where it takes one) on the compare partition's model and
// prints Z at fixed times, all at least 800 ps from a CLK edge; CLK rises at 2, 6 and 10 ns and falls at
// 4, 8 and 12 ns
module verilog_window_bench;
  reg CLK = 1'b0;
  reg [3:0] A = 4'b0, B = 4'b0;
  reg [8*16:1] name;
  integer offset = 0;
  wire Z;

  isb_dcmp4_ss_1 dut (A[0], A[1], A[2], A[3], B[0], B[1], B[2], B[3], CLK, Z);

  always #2000 CLK = ~CLK;

  initial begin
    if (!$value$plusargs("case=%s", name)) begin
      $display("FAIL: no +case=");
      $finish;
    end
    if ($value$plusargs("offset=%d", offset))
      $display("offset %0d ps", offset);
    case (name)
      "high": begin
        #3000 A[0] = 1'b1; B[0] = 1'b1;
      end
      "low": begin
        #5000 A[0] = 1'b1; B[0] = 1'b1;
        #4000 B[0] = 1'b0;
      end
      "mismatch": begin
        #1000 A = 4'b0100;
      end
      "match": begin
        #1000 A = 4'b1011; B = 4'b1011;
      end
      "late": begin
        #1000 B[0] = 1'b1;
        #(7000 + offset) A[0] = 1'b1;
      end
      "late_fall": begin
        #1000 A[0] = 1'b1;
        #(7000 + offset) A[0] = 1'b0;
      end
      "early": begin
        #1000 B[0] = 1'b1;
        #(9000 - offset) A[0] = 1'b1;
      end
      default: $display("FAIL: no case %0s", name);
    endcase
  end

  initial begin
    #3800 $display("SAMPLE 3800 %b", Z);
    #1200 $display("SAMPLE 5000 %b", Z);
    #2800 $display("SAMPLE 7800 %b", Z);
    #1200 $display("SAMPLE 9000 %b", Z);
    #2800 $display("SAMPLE 11800 %b", Z);
    #1200 $display("SAMPLE 13000 %b", Z);
    $finish;
  end
endmodule
