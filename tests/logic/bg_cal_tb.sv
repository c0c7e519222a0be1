// Self-checking testbench of bg_cal around a model of the OTA, the trim DAC and the comparator.

`timescale 1ns / 1ps

module bg_cal_tb;

  localparam real T_CLK     = 1000.0;  // 1 MHz
  localparam real LSB_MV    = 0.37;    // trim DAC, input-referred
  localparam real BAND_MV   = 0.02;    // comparator decides at random within this of zero
  localparam real T_RESOLVE = 150.0;   // comparator output valid after cmp_clk rises
  localparam int  N_WAIT    = 16;
  localparam int  N_SETTLE  = 16;
  localparam int  CAL_CLOCKS = 2 + 6 * 3;
  localparam int  MAX_CLOCKS = 200;    // bound on any one wait
  localparam int  RUN_CLOCKS = 25000;  // bound on the whole run, which takes about 16200

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       ok = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] trim;
  logic       cal, pre, cmp_clk, done, flag;

  bg_cal #(.N_WAIT(N_WAIT), .N_SETTLE(N_SETTLE)) dut (
    .clk, .rst_n, .cmp, .ok, .trim, .cal, .pre, .cmp_clk, .done, .flag
  );

  // Clock
  // A stopped clock keeps the level it had.
  always begin
    #(T_CLK / 2);
    if (clk_run) clk = ~clk;
  end

  // Failure count
  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // Cycle limit
  // Counted in clock periods whether the clock runs or not, so a wait that never ends (a
  // search that never drops cal, say) stops the run as a failure.
  initial begin
    repeat (RUN_CLOCKS) #(T_CLK);
    failures++;
    $display("FAIL at %0.1f us: cycle limit of %0d clocks reached", $realtime / 1000.0, RUN_CLOCKS);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Seeded random numbers (xorshift32), the same in both simulators
  logic [31:0] rng = 32'h2545_f491;

  function automatic logic [31:0] random_word();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction

  function automatic real random_mv(input real limit);
    return (real'(random_word() % 32'd20001) - 10000.0) / 10000.0 * limit;
  endfunction

  // Analog side
  // vos_mv is the OTA's input-referred offset; the DAC cancels it at code c with
  // LSB_MV * (c - 32), less half an LSB while cal = 1, so the search rounds. A positive
  // residual means the code is too high, and the comparator answers cmp = 1.
  real vos_mv = 0.0;
  real vcmp_mv = 0.0;  // comparator offset, referred to the OTA input
  real decided_mv;
  int  random_decisions = 0;

  function automatic real residual_mv();
    return LSB_MV * (real'(trim) - 32.0 - (cal ? 0.5 : 0.0)) - vos_mv;
  endfunction

  // The comparator's output is unknown until it has resolved, so a sample taken too early
  // shows up as an unknown trim in Icarus.
  always @(posedge cmp_clk) begin
    cmp <= 1'bx;
    decided_mv = residual_mv() + vcmp_mv;
    #(T_RESOLVE);
    if (decided_mv > BAND_MV)
      cmp <= 1'b1;
    else if (decided_mv < -BAND_MV)
      cmp <= 1'b0;
    else begin
      cmp <= random_word() > 32'h7fff_ffff;
      random_decisions++;
    end
  end

  // Sequence monitor
  // Times are checked only while the clock runs freely (timed = 1).
  bit  timed = 1'b1;
  int  decisions = 0;
  int  presets = 0;
  real t_pre = 0.0;
  real t_cal = 0.0;
  real t_cal_end = 0.0;

  always @(posedge cal) begin
    decisions = 0;
    presets = 0;
    t_cal = $realtime;
  end

  always @(negedge cal) begin
    t_cal_end = $realtime;
    if (timed && done === 1'b0 && decisions == 6)
      check($realtime - t_cal == CAL_CLOCKS * T_CLK,
            $sformatf("cal high for %0.1f clocks, not %0d", ($realtime - t_cal) / T_CLK, CAL_CLOCKS));
  end

  bit  pre_seen = 1'b0;

  always @(posedge pre) begin
    presets++;
    pre_seen = 1'b1;
    t_pre = $realtime;
    check(cal === 1'b1, "pre rose with cal low");
  end

  always @(negedge pre)
    if (timed && pre_seen)
      check($realtime - t_pre == T_CLK, $sformatf("pre high for %0.2f clocks", ($realtime - t_pre) / T_CLK));

  always @(posedge cmp_clk) begin
    decisions++;
    check(cal === 1'b1 && pre === 1'b0, "cmp_clk rose with cal low or pre high");
    if (timed)
      check($realtime - t_pre == 2.5 * T_CLK,
            $sformatf("cmp_clk rose %0.2f clocks after pre", ($realtime - t_pre) / T_CLK));
  end

  int calibrations = 0;

  always @(posedge done) begin
    calibrations++;
    check(decisions == 6 && presets == 6,
          $sformatf("done after %0d decisions and %0d presets, not 6", decisions, presets));
    if (timed)
      check($realtime - t_cal_end == N_SETTLE * T_CLK,
            $sformatf("done %0.1f clocks after cal fell, not %0d", ($realtime - t_cal_end) / T_CLK, N_SETTLE));
  end

  // Expected code
  // The search keeps a trial code c while its residual less half an LSB is not positive, so
  // it ends at floor(x) with x = (vos - vcmp) / LSB + 32.5, held to 0..63. Within the
  // comparator's random band of a decision the code next to it is accepted too.
  function automatic int clamp_code(input real x);
    if (x < 0.0) return 0;
    if (x >= 63.0) return 63;
    return int'($floor(x));
  endfunction

  function automatic real threshold(input real vos, input real vcmp);
    return (vos - vcmp) / LSB_MV + 32.5;
  endfunction

  // Steps
  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic check_reset_state(input string name);
    #1;
    check(trim === 6'b100000 && cal === 1'b0 && pre === 1'b0 && cmp_clk === 1'b0 && done === 1'b0
          && flag === 1'b0,
          $sformatf("%s: outputs not at reset values (trim %b cal %b pre %b cmp_clk %b done %b flag %b)",
                    name, trim, cal, pre, cmp_clk, done, flag));
  endtask

  task automatic wait_done(input string name);
    int n;
    n = 0;
    while (done !== 1'b1 && n < MAX_CLOCKS) begin
      @(posedge clk);
      n++;
    end
    check(done === 1'b1, $sformatf("%s: no done within %0d clocks", name, MAX_CLOCKS));
    #1;
  endtask

  task automatic check_code(input string name);
    real x;
    int  low, high;
    real left_mv;
    x = threshold(vos_mv, vcmp_mv);
    low = clamp_code(x - BAND_MV / LSB_MV);
    high = clamp_code(x + BAND_MV / LSB_MV);
    if ($isunknown(trim)) begin
      check(1'b0, $sformatf("%s: trim unknown (%b)", name, trim));
      return;
    end
    check(int'(trim) >= low && int'(trim) <= high,
          $sformatf("%s: vos %0.3f mV, vcmp %0.3f mV: code %0d, expected %0d..%0d", name, vos_mv, vcmp_mv,
                    trim, low, high));
    check(flag === (trim == 0 || trim == 63),
          $sformatf("%s: flag %b with code %0d", name, flag, trim));
    check(cal === 1'b0 && pre === 1'b0 && cmp_clk === 1'b0, $sformatf("%s: control high after done", name));
    if (trim > 0 && trim < 63) begin
      left_mv = LSB_MV * (real'(trim) - 32.0) - (vos_mv - vcmp_mv);
      check(left_mv <= LSB_MV / 2 + BAND_MV && left_mv >= -LSB_MV / 2 - BAND_MV,
            $sformatf("%s: residual %0.3f mV after calibration", name, left_mv));
    end
  endtask

  // Clock gated once done: nothing moves for a while after it.
  task automatic check_held(input string name);
    logic [10:0] frozen;
    frozen = {trim, cal, pre, cmp_clk, done, flag};
    repeat (5) begin
      @(posedge clk);
      #1;
      check(dut.gclk === 1'b0, $sformatf("%s: gated clock running after done", name));
    end
    check({trim, cal, pre, cmp_clk, done, flag} === frozen, $sformatf("%s: outputs moved after done", name));
  endtask

  task automatic reset_pulse(input real width);
    @(negedge clk);
    #(T_CLK / 4);
    rst_n = 1'b0;
    #(width);
    rst_n = 1'b1;
  endtask

  task automatic calibrate(input real vos, input real vcmp, input string name);
    vos_mv = vos;
    vcmp_mv = vcmp;
    ok = 1'b1;
    reset_pulse(3 * T_CLK);
    wait_done(name);
    check_code(name);
  endtask

  // Cases
  // drops: 0 waiting, 1 cal before the steps, 2..6 in that step, 7 settling
  real vos_list[6] = '{12.5, 15.0, 40.0, -12.2, -15.0, -40.0};
  int  steps[6] = '{-31, -17, -3, 0, 6, 30};
  real glitches[4] = '{200.0, 1500.0, 2500.0, 5000.0};
  int  drops[5] = '{0, 1, 2, 6, 7};
  real vos;
  logic [5:0] trim_before;
  logic [10:0] held;
  string stop_name;

  initial begin
    clocks(3);

    // offsets across the trim's reach and beyond, comparator offsets at random
    for (int k = -110; k <= 110; k++) begin
      vos = 0.13 * k;
      calibrate(vos, random_mv(0.2), $sformatf("sweep %0.2f mV", vos));
    end
    foreach (vos_list[i])
      calibrate(vos_list[i], 0.0, $sformatf("beyond reach %0.1f mV", vos_list[i]));
    check(trim == 0 && flag === 1'b1, "beyond reach: last case not at code 0 with flag");

    // half-LSB rounding: the nearest code
    foreach (steps[i]) begin
      calibrate((steps[i] + 0.4) * LSB_MV, 0.0, $sformatf("rounding %0d + 0.4 LSB", steps[i]));
      check(int'(trim) == 32 + steps[i], $sformatf("rounding %0d + 0.4 LSB: code %0d, nearest %0d", steps[i], trim,
                                             32 + steps[i]));
      calibrate((steps[i] + 0.6) * LSB_MV, 0.0, $sformatf("rounding %0d + 0.6 LSB", steps[i]));
      check(int'(trim) == 33 + steps[i], $sformatf("rounding %0d + 0.6 LSB: code %0d, nearest %0d", steps[i], trim,
                                             33 + steps[i]));
    end

    // rst_n glitches during a search, shorter and longer than two clocks
    foreach (glitches[i]) begin
      vos_mv = -4.1;
      vcmp_mv = 0.0;
      ok = 1'b1;
      reset_pulse(3 * T_CLK);
      repeat (3) @(posedge pre);
      #(T_CLK / 3);
      timed = 1'b0;
      rst_n = 1'b0;
      check_reset_state($sformatf("glitch %0.1f clocks", glitches[i] / T_CLK));
      #(glitches[i] - 1);
      rst_n = 1'b1;
      repeat (4 + N_WAIT) begin
        @(posedge clk);
        #1;
        check(cal === 1'b0 && trim === 6'b100000,
              $sformatf("glitch %0.1f clocks: cal or trim moved before the wait", glitches[i] / T_CLK));
      end
      timed = 1'b1;
      wait_done($sformatf("glitch %0.1f clocks", glitches[i] / T_CLK));
      check_code($sformatf("glitch %0.1f clocks", glitches[i] / T_CLK));
    end

    // re-calibration after done, rst_n pulsed short and long
    foreach (glitches[i]) begin
      calibrate(3.3, 0.0, "before re-calibration");
      check_held("before re-calibration");
      vos_mv = -7.7;
      @(negedge clk);
      #(T_CLK / 3);
      rst_n = 1'b0;
      check_reset_state($sformatf("re-calibration, rst_n low %0.1f clocks", glitches[i] / T_CLK));
      #(glitches[i] - 1);
      rst_n = 1'b1;
      wait_done($sformatf("re-calibration, rst_n low %0.1f clocks", glitches[i] / T_CLK));
      check_code($sformatf("re-calibration, rst_n low %0.1f clocks", glitches[i] / T_CLK));
      check_held("after re-calibration");
    end

    // clock stopped mid-search, high and low, then restarted
    for (int level = 0; level < 2; level++) begin
      stop_name = (level != 0) ? "clock stopped high" : "clock stopped low";
      vos_mv = 5.9;
      vcmp_mv = 0.0;
      ok = 1'b1;
      reset_pulse(3 * T_CLK);
      // low: cmp_clk high in step 2; high: step 4's second clock
      repeat (2 + level * 2) @(posedge pre);
      if (level == 0) @(posedge cmp_clk);
      else @(posedge clk);
      clk_run = 1'b0;
      timed = 1'b0;
      #1;
      held = {trim, cal, pre, cmp_clk, done, flag};
      check(cal === 1'b1, {stop_name, ": cal low"});
      repeat (40) begin
        #(T_CLK);
        check({trim, cal, pre, cmp_clk, done, flag} === held,
              {stop_name, ": outputs moved"});
      end
      clk_run = 1'b1;
      wait_done(stop_name);
      check_code(stop_name);
      timed = 1'b1;
    end

    // ok dropping in each phase before done: the search starts again from mid-code
    foreach (drops[i]) begin
      vos_mv = 9.2;
      vcmp_mv = 0.0;
      ok = 1'b1;
      reset_pulse(3 * T_CLK);
      if (drops[i] == 0) clocks(6);
      if (drops[i] == 1) @(posedge cal);
      if (drops[i] >= 2 && drops[i] <= 6) repeat (drops[i] - 1) @(posedge pre);
      if (drops[i] == 7) @(negedge cal);
      @(negedge clk);
      ok = 1'b0;
      clocks(3);
      #1;
      check(trim === 6'b100000 && cal === 1'b0 && pre === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
            $sformatf("ok drop %0d: search not abandoned (trim %b cal %b)", drops[i], trim, cal));
      clocks(5);
      check(trim === 6'b100000 && cal === 1'b0, $sformatf("ok drop %0d: search went on with ok low", drops[i]));
      ok = 1'b1;
      repeat (2 + N_WAIT) begin
        @(posedge clk);
        #1;
        check(cal === 1'b0, $sformatf("ok drop %0d: cal before the wait", drops[i]));
      end
      wait_done($sformatf("ok drop %0d", drops[i]));
      check_code($sformatf("ok drop %0d", drops[i]));
    end

    // ok dropping after done changes nothing
    calibrate(-2.2, 0.0, "ok drop after done");
    trim_before = trim;
    ok = 1'b0;
    clocks(10);
    check(done === 1'b1 && trim === trim_before, "ok drop after done: done or code lost");
    ok = 1'b1;

    $display("calibrations = %0d", calibrations);
    $display("random_decisions = %0d", random_decisions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
