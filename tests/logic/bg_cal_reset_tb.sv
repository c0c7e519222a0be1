// Reset test of bg_cal in Icarus: every output known on every clock edge, from reset through a whole search to done, then a wake.

`timescale 1ns / 1ps

module bg_cal_reset_tb;

  localparam int MAX_CLOCKS = 200;       // a whole search takes about 60
  localparam logic [5:0] TARGET = 6'd21; // comparator model's threshold code

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       ok = 1'b0;
  logic       keep = 1'b0;
  logic       valid = 1'b0;
  logic       endc = 1'b0;
  logic [5:0] trim;
  logic       cal, pre, cmp_clk, done, flag;

  bg_cal dut (.clk, .rst_n, .cmp, .ok, .keep, .valid, .endc, .trim, .cal, .pre, .cmp_clk, .done, .flag);

  // Comparator model
  // An unknown code gives an unknown answer, as a real comparator would give an arbitrary one.
  always @(posedge cmp_clk)
    cmp <= #150 (trim > TARGET);

  // Outputs with any x or z bit, sampled just after every clock edge and counted once each
  bit [5:0] unknown = '0;
  int       reports = 0;

  task automatic sample(input bit with_flag);
    bit [5:0] now;
    now = {$isunknown(trim), $isunknown(cal), $isunknown(pre), $isunknown(cmp_clk), $isunknown(done),
           with_flag && $isunknown(flag)};
    if (now != 0 && reports < 20) begin
      reports++;
      $display("at %0.1f us: trim %b cal %b pre %b cmp_clk %b done %b flag %b", $realtime / 1000.0, trim, cal, pre,
               cmp_clk, done, flag);
    end
    unknown |= now;
  endtask

  always @(clk) #1 sample(1'b1);

  task automatic clocks(input int n);
    repeat (n) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
  endtask

  // clocks until done, at most MAX_CLOCKS
  task automatic wait_done(output int count);
    count = 0;
    while (done !== 1'b1 && count < MAX_CLOCKS) begin
      clocks(1);
      count++;
    end
  endtask

  int  n;
  bit  search_done, wake_done;

  initial begin
    // flag clears on the first clock edge in reset, the rest at once
    #100 rst_n = 1'b0;
    #1 sample(1'b0);
    clocks(4);

    // release with ok low: idle
    rst_n = 1'b1;
    clocks(6);

    // ok high: a whole search, then a few clocks with the clock gated
    ok = 1'b1;
    wait_done(n);
    clocks(4);
    search_done = done === 1'b1;
    if (search_done)
      $display("search ended at code %0d after %0d clocks with ok high", trim, n);
    else
      $display("no done within %0d clocks with ok high", MAX_CLOCKS);

    // wake: keep with a valid end code held on VDDA
    #100 rst_n = 1'b0;
    keep = 1'b1;
    valid = 1'b1;
    endc = 1'b1;
    clocks(2);
    rst_n = 1'b1;
    wait_done(n);
    clocks(4);
    wake_done = done === 1'b1 && flag === 1'b1 && cal === 1'b0;
    $display("wake: done %b flag %b cal %b after %0d clocks", done, flag, cal, n);

    $display("search_done = %0d", search_done);
    $display("wake_done = %0d", wake_done);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
