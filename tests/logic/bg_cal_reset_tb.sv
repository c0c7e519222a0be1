// Reset test of bg_cal in Icarus: every output known after reset, and still after release.

`timescale 1ns / 1ps

module bg_cal_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       ok = 1'b0;
  logic [5:0] trim;
  logic       cal, pre, cmp_clk, done, flag;

  bg_cal dut (.clk, .rst_n, .cmp, .ok, .trim, .cal, .pre, .cmp_clk, .done, .flag);

  // Outputs with any x or z bit, counted once each over both samples
  bit [5:0] unknown = '0;

  task automatic sample(input string when);
    bit [5:0] now;
    now = {$isunknown(trim), $isunknown(cal), $isunknown(pre), $isunknown(cmp_clk), $isunknown(done),
           $isunknown(flag)};
    if (now != 0)
      $display("%s: trim %b cal %b pre %b cmp_clk %b done %b flag %b", when, trim, cal, pre, cmp_clk, done, flag);
    unknown |= now;
  endtask

  task automatic clocks(input int n);
    repeat (n) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
  endtask

  initial begin
    #100 rst_n = 1'b0;
    clocks(4);
    sample("in reset");

    // ok low: the logic stays idle, so nothing may turn unknown either
    rst_n = 1'b1;
    clocks(6);
    sample("after release");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
