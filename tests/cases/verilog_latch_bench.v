`timescale 1ps/1ps

// drives the latch's model through transparency and hold, and prints Q at fixed times, 100 ps and
// 500 ps after each edge that can move it
module verilog_latch_bench;
  reg D = 1'b0, CLK = 1'b0;
  wire Q;

  isb_dlat_1 dut (D, CLK, Q);

  task sample(input integer at);
    begin
      #(at - $time) $display("SAMPLE %0d %b", at, Q);
    end
  endtask

  initial begin
    #1000 CLK = 1'b1;
    #1000 D = 1'b1;
    #2000 D = 1'b0;
    #1000 D = 1'b1;
    #1000 CLK = 1'b0;
    #1000 D = 1'b0;
    #1000 D = 1'b1;
    #1000 D = 1'b0;
    #1000 CLK = 1'b1;
    #1000 CLK = 1'b0;
    #1000 D = 1'b1;
  end

  initial begin
    sample(1500);
    sample(2100);
    sample(2500);
    sample(4100);
    sample(4500);
    sample(5100);
    sample(5500);
    sample(6500);
    sample(7500);
    sample(8500);
    sample(9500);
    sample(10100);
    sample(10500);
    sample(11500);
    sample(12500);
    $finish;
  end
endmodule
