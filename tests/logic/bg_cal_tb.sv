// Self-checking testbench of bg_cal with a model of its VDDA side (latches, detector, OTA, DAC, comparator).

`timescale 1ns / 1ps

module bg_cal_tb;

  localparam real T_CLK      = 1000.0;  // 1 MHz
  localparam real LSB_MV     = 0.37;    // trim DAC, input-referred
  localparam real BAND_MV    = 0.02;    // comparator decides at random within this of zero
  localparam real T_RESOLVE  = 150.0;   // comparator output valid after cmp_clk rises
  localparam int  N_WAIT     = 16;
  localparam int  N_SETTLE   = 16;
  localparam int  CAL_CLOCKS = 2 + 6 * 3 + 1;
  localparam int  WAKE_CLOCKS = 10;     // release to done on a wake
  localparam int  READY_CLOCKS = 4 + 1 + N_WAIT + CAL_CLOCKS + N_SETTLE;  // release to done of a search
  localparam int  MAX_CLOCKS = 200;     // bound on any one wait
  localparam int  RUN_CLOCKS = 25000;   // bound on the whole run

  // VDDD side, driven by the SoC
  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b1;
  logic       ok = 1'b0;
  logic       keep = 1'b0;

  logic       cmp = 1'b0;
  logic [5:0] trim;
  logic       cal, pre, cmp_clk, done, flag;

  // VDDA side
  logic       vddd_on = 1'b1;
  logic       vlost = 1'b0;     // VDDD-low detector
  logic       por = 1'b1;
  logic [5:0] trim_a = 6'b100000;
  logic       valid_a = 1'b0;
  logic       endc_a = 1'b0;

  // Shifters both ways; with VDDD off every VDDD-side level is 0
  wire [5:0]  trim_l = vddd_on ? trim : 6'b000000;
  wire        flag_l = vddd_on & flag;
  wire        cal_a  = !vlost & cal;
  wire        pre_a  = !vlost & pre;
  wire        clk_a  = !vlost & cmp_clk;
  wire        done_a = !vlost & done;
  wire        cmp_l   = vddd_on & cmp;
  wire        valid_l = vddd_on & valid_a;
  wire        endc_l  = vddd_on & endc_a;

  bg_cal #(.N_WAIT(N_WAIT), .N_SETTLE(N_SETTLE)) dut (
    .clk, .rst_n, .cmp(cmp_l), .ok, .keep, .valid(valid_l), .endc(endc_l),
    .trim, .cal, .pre, .cmp_clk, .done, .flag
  );

  // The gate that makes vset delays it by 1 ns, so a flag falling with done reaches endc first.
  wire #1     vset   = done_a & !cal_a;

  // VDDA latches
  // valid is cleared while cal is high and set only by done with cal low. The trim latches
  // follow while cal is high or valid is low, endc while valid is being set.
  /* verilator lint_off LATCH */
  always @(por or cal_a or vset or trim_l or flag_l) begin
    if (por) begin
      trim_a  = 6'b100000;
      valid_a = 1'b0;
      endc_a  = 1'b0;
    end else begin
      if (cal_a) valid_a = 1'b0;
      else if (vset) valid_a = 1'b1;
      if (cal_a || !valid_a) trim_a = trim_l;
      if (vset) endc_a = flag_l;
    end
  end
  /* verilator lint_on LATCH */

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

  // OTA, DAC and comparator
  // vos_mv is the OTA's input-referred offset; the DAC cancels it at code c with
  // LSB_MV * (c - 32), less half an LSB while cal = 1, so the search rounds. A positive
  // residual means the code is too high, and the comparator answers cmp = 1.
  real vos_mv = 0.0;
  real vcmp_mv = 0.0;  // comparator offset, referred to the OTA input
  real decided_mv;
  int  random_decisions = 0;

  function automatic real residual_mv();
    return LSB_MV * (real'(trim_a) - 32.0 - (cal_a ? 0.5 : 0.0)) - vos_mv;
  endfunction

  // The comparator's output is unknown until it has resolved, so a sample taken too early
  // shows up as an unknown trim in Icarus.
  always @(posedge clk_a) begin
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
  real t_trim = 0.0;
  real t_decided = 0.0;
  bit  searched = 1'b0;  // cal rose since rst_n last fell
  int  edges = 0;        // clock edges since rst_n or ok rose
  int  release_edges = 0;
  bit  ok_steady = 1'b0;  // ok high since the release

  always @(negedge rst_n) searched = 1'b0;
  always @(posedge rst_n or posedge ok) edges = 0;
  always @(negedge ok) ok_steady = 1'b0;

  always @(posedge rst_n) begin
    release_edges = 0;
    ok_steady = ok === 1'b1;
  end

  always @(posedge clk) begin
    edges++;
    release_edges++;
  end
  always @(trim) t_trim = $realtime;

  always @(posedge cal) begin
    searched = 1'b1;
    decisions = 0;
    presets = 0;
    t_cal = $realtime;
  end

  always @(negedge cal) begin
    t_cal_end = $realtime;
    if (timed && done === 1'b0 && decisions == 6) begin
      check($realtime - t_cal == CAL_CLOCKS * T_CLK,
            $sformatf("cal high for %0.1f clocks, not %0d", ($realtime - t_cal) / T_CLK, CAL_CLOCKS));
      check($realtime - t_decided == T_CLK && $realtime - t_trim >= T_CLK,
            $sformatf("cal fell %0.2f clocks after the last decision and %0.2f after the last trim update",
                      ($realtime - t_decided) / T_CLK, ($realtime - t_trim) / T_CLK));
    end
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

  always @(negedge cmp_clk) t_decided = $realtime;

  always @(posedge cmp_clk) begin
    decisions++;
    check(cal === 1'b1 && pre === 1'b0, "cmp_clk rose with cal low or pre high");
    if (timed)
      check($realtime - t_pre == 2.5 * T_CLK,
            $sformatf("cmp_clk rose %0.2f clocks after pre", ($realtime - t_pre) / T_CLK));
  end

  // flag clears on the first clock edge after rst_n changes, and from then is high only with done
  int rst_edges = 0;

  always @(rst_n) rst_edges = 0;

  always @(posedge clk) begin
    rst_edges++;
    #1;
    if (rst_edges >= 1 && vddd_on)
      check(flag === 1'b0 || (flag === 1'b1 && done === 1'b1), $sformatf("flag %b with done %b", flag, done));
  end

  int calibrations = 0;
  int wakes = 0;

  always @(posedge done) begin
    if (searched) begin
      calibrations++;
      check(decisions == 6 && presets == 6,
            $sformatf("done after %0d decisions and %0d presets, not 6", decisions, presets));
      if (timed)
        check($realtime - t_cal_end == N_SETTLE * T_CLK,
              $sformatf("done %0.1f clocks after cal fell, not %0d", ($realtime - t_cal_end) / T_CLK, N_SETTLE));
      if (timed && ok_steady)
        check(release_edges == READY_CLOCKS,
              $sformatf("done %0d clock edges after the release, not %0d", release_edges, READY_CLOCKS));
    end else begin
      wakes++;
      check(edges <= WAKE_CLOCKS, $sformatf("wake: done %0d clocks after the release", edges));
    end
  end

  // Held code
  // While watched, the VDDA latches must not move (a wake, or sleep after done).
  bit         watch = 1'b0;
  logic [5:0] held_code = 6'b100000;
  string      watch_name;

  always @(trim_a or cal_a)
    if (watch)
      check(trim_a === held_code && cal_a === 1'b0,
            $sformatf("%s: held code moved to %b (cal %b)", watch_name, trim_a, cal_a));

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

  // flag is left to the flag monitor: it clears on a clock edge.
  task automatic check_reset_state(input string name);
    #1;
    check(trim === 6'b100000 && cal === 1'b0 && pre === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
          $sformatf("%s: outputs not at reset values (trim %b cal %b pre %b cmp_clk %b done %b)",
                    name, trim, cal, pre, cmp_clk, done));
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

  // After a search: the code found is the code the VDDA side holds, and valid is set.
  task automatic check_code(input string name);
    real x;
    int  low, high;
    real left_mv;
    x = threshold(vos_mv, vcmp_mv);
    low = clamp_code(x - BAND_MV / LSB_MV);
    high = clamp_code(x + BAND_MV / LSB_MV);
    check(searched, $sformatf("%s: done without a search", name));
    if ($isunknown(trim_a)) begin
      check(1'b0, $sformatf("%s: held code unknown (%b)", name, trim_a));
      return;
    end
    check(int'(trim_a) >= low && int'(trim_a) <= high,
          $sformatf("%s: vos %0.3f mV, vcmp %0.3f mV: code %0d, expected %0d..%0d", name, vos_mv, vcmp_mv,
                    trim_a, low, high));
    check(trim === trim_a, $sformatf("%s: logic's code %b, held %b", name, trim, trim_a));
    check(flag === (trim_a == 0 || trim_a == 63),
          $sformatf("%s: flag %b with code %0d", name, flag, trim_a));
    check(valid_a === 1'b1 && endc_a === flag, $sformatf("%s: valid %b, endc %b after done", name, valid_a, endc_a));
    check(cal === 1'b0 && pre === 1'b0 && cmp_clk === 1'b0, $sformatf("%s: control high after done", name));
    if (trim_a > 0 && trim_a < 63) begin
      left_mv = LSB_MV * (real'(trim_a) - 32.0) - (vos_mv - vcmp_mv);
      check(left_mv <= LSB_MV / 2 + BAND_MV && left_mv >= -LSB_MV / 2 - BAND_MV,
            $sformatf("%s: residual %0.3f mV after calibration", name, left_mv));
    end
    held_code = trim_a;
  endtask

  // After a wake: done without cal, the last finished search's code, flag from endc
  task automatic check_wake(input string name);
    check(!searched, $sformatf("%s: searched on a wake", name));
    check(trim_a === held_code, $sformatf("%s: held code %b, not %b", name, trim_a, held_code));
    check(trim === 6'b100000, $sformatf("%s: logic's code %b, not 100000", name, trim));
    check(flag === (held_code == 0 || held_code == 63) && flag === endc_a,
          $sformatf("%s: flag %b, endc %b with code %0d", name, flag, endc_a, held_code));
    check(valid_a === 1'b1, $sformatf("%s: valid lost", name));
    check(cal === 1'b0 && pre === 1'b0 && cmp_clk === 1'b0, $sformatf("%s: control high after done", name));
  endtask

  // Clock gated once done: nothing moves for a while after it.
  task automatic check_held(input string name);
    logic [18:0] frozen;
    frozen = {trim, cal, pre, cmp_clk, done, flag, valid_a, endc_a, trim_a};
    repeat (5) begin
      @(posedge clk);
      #1;
      check(dut.gclk === 1'b0, $sformatf("%s: gated clock running after done", name));
    end
    check({trim, cal, pre, cmp_clk, done, flag, valid_a, endc_a, trim_a} === frozen,
          $sformatf("%s: outputs moved after done", name));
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
    keep = 1'b0;
    reset_pulse(3 * T_CLK);
    wait_done(name);
    check_code(name);
  endtask

  // A wake's offset differs from the held code's, so a search would show.
  task automatic wake(input string name);
    vos_mv = vos_mv + 5.0;
    ok = 1'b1;
    keep = 1'b1;
    watch_name = name;
    watch = 1'b1;
    reset_pulse(3 * T_CLK);
    wait_done(name);
    check_wake(name);
    check_held(name);
    watch = 1'b0;
  endtask

  // VDDD off: the detector forces the VDDA side, then the SoC's signals and the logic's
  // outputs fall to 0. VDDD comes back with the logic in reset, and the detector lets go.
  task automatic vddd_loss(input string name);
    logic       valid_before, endc_before;
    logic [5:0] code_before;
    timed = 1'b0;
    valid_before = valid_a;
    endc_before = endc_a;
    code_before = trim_a;
    vlost = 1'b1;
    #10;
    vddd_on = 1'b0;
    rst_n = 1'b0;
    ok = 1'b0;
    keep = 1'b0;
    clk_run = 1'b0;
    #1;
    clk = 1'b0;
    #(T_CLK);
    check(cal_a === 1'b0 && pre_a === 1'b0 && clk_a === 1'b0 && done_a === 1'b0,
          $sformatf("%s: VDDA side not forced with VDDD off", name));
    check(valid_a === valid_before && endc_a === endc_before,
          $sformatf("%s: valid or endc moved with VDDD off", name));
    if (valid_before)
      check(trim_a === code_before, $sformatf("%s: held code lost with VDDD off", name));
    #(5 * T_CLK);
    vddd_on = 1'b1;
    #10;
    vlost = 1'b0;
    #(T_CLK);
    clk_run = 1'b1;
    check_reset_state({name, ", VDDD back"});
    timed = 1'b1;
  endtask

  // Cases
  // drops: 0 waiting, 1 cal before the steps, 2..6 in that step, 7 settling, 8 the clock
  // between the last decision and cal falling
  real vos_list[6] = '{12.5, 15.0, 40.0, -12.2, -15.0, -40.0};
  int  steps[6] = '{-31, -17, -3, 0, 6, 30};
  real glitches[4] = '{200.0, 1500.0, 2500.0, 5000.0};
  int  drops[6] = '{0, 1, 2, 6, 7, 8};
  real keep_times[9] = '{-4.0, -2.0, -0.5, 0.0, 0.5, 1.5, 2.0, 2.5, 6.0};
  real vos;
  logic [5:0] trim_before;
  logic [10:0] held;
  string stop_name;
  string name;
  bit keep_final, expect_wake;

  // the point in a search where VDDD is lost: 0 waiting, 1 cal, 2..19 step (p - 2) / 3 + 1 in
  // phase (p - 2) % 3 (pre, integrate, cmp_clk), 20 last clock, 21 settling, 22 done
  localparam int LOSS_POINTS = 23;

  task automatic run_to(input int point);
    case (point)
      0: clocks(6);
      1: begin @(posedge cal); #(T_CLK / 3); end
      20: begin repeat (6) @(posedge pre); @(posedge cmp_clk); @(posedge clk); #(T_CLK / 3); end
      21: begin @(negedge cal); clocks(5); end
      22: wait_done("before the loss");
      default: begin
        repeat ((point - 2) / 3 + 1) @(posedge pre);
        if ((point - 2) % 3 == 1) @(posedge clk);
        if ((point - 2) % 3 == 2) @(posedge cmp_clk);
        #(T_CLK / 3);
      end
    endcase
  endtask

  initial begin
    rst_n = 1'b0;
    #(T_CLK / 3);
    por = 1'b0;
    clocks(3);

    // offsets across the trim's reach and beyond, comparator offsets at random, with a
    // wake after every tenth
    for (int k = -110; k <= 110; k++) begin
      vos = 0.13 * k;
      calibrate(vos, random_mv(0.2), $sformatf("sweep %0.2f mV", vos));
      if (k % 10 == 0) wake($sformatf("wake after sweep %0.2f mV", vos));
    end
    foreach (vos_list[i]) begin
      calibrate(vos_list[i], 0.0, $sformatf("beyond reach %0.1f mV", vos_list[i]));
      wake($sformatf("wake at %0.1f mV", vos_list[i]));
      if (i % 3 == 0) begin
        vddd_loss($sformatf("sleep at %0.1f mV", vos_list[i]));
        wake($sformatf("wake from sleep at %0.1f mV", vos_list[i]));
      end
    end
    check(trim_a == 0 && flag === 1'b1, "beyond reach: last case not at code 0 with flag");

    // half-LSB rounding: the nearest code
    foreach (steps[i]) begin
      calibrate((steps[i] + 0.4) * LSB_MV, 0.0, $sformatf("rounding %0d + 0.4 LSB", steps[i]));
      check(int'(trim_a) == 32 + steps[i], $sformatf("rounding %0d + 0.4 LSB: code %0d, nearest %0d", steps[i],
                                               trim_a, 32 + steps[i]));
      calibrate((steps[i] + 0.6) * LSB_MV, 0.0, $sformatf("rounding %0d + 0.6 LSB", steps[i]));
      check(int'(trim_a) == 33 + steps[i], $sformatf("rounding %0d + 0.6 LSB: code %0d, nearest %0d", steps[i],
                                               trim_a, 33 + steps[i]));
    end

    // rst_n glitches during a search, shorter and longer than two clocks
    foreach (glitches[i]) begin
      vos_mv = -4.1;
      vcmp_mv = 0.0;
      ok = 1'b1;
      keep = 1'b0;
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
      keep = 1'b0;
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
      keep = 1'b0;
      reset_pulse(3 * T_CLK);
      if (drops[i] == 0) clocks(6);
      if (drops[i] == 1) @(posedge cal);
      if (drops[i] >= 2 && drops[i] <= 6) repeat (drops[i] - 1) @(posedge pre);
      if (drops[i] == 7) @(negedge cal);
      // ok's synchroniser stops the search two edges later, in the clock after the last decision
      if (drops[i] == 8) begin repeat (6) @(posedge pre); @(posedge clk); end
      @(negedge clk);
      ok = 1'b0;
      timed = 1'b0;
      clocks(3);
      #1;
      check(trim === 6'b100000 && cal === 1'b0 && pre === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
            $sformatf("ok drop %0d: search not abandoned (trim %b cal %b)", drops[i], trim, cal));
      check(valid_a === 1'b0 || drops[i] == 0, $sformatf("ok drop %0d: valid set by an abandoned search", drops[i]));
      clocks(5);
      check(trim === 6'b100000 && cal === 1'b0, $sformatf("ok drop %0d: search went on with ok low", drops[i]));
      ok = 1'b1;
      timed = 1'b1;
      keep = (drops[i] != 0);  // valid is low: a wake must search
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

    // a wake with ok low waits for ok, and ok dropping after its done changes nothing
    watch_name = "wake with ok low";
    watch = 1'b1;
    ok = 1'b0;
    keep = 1'b1;
    reset_pulse(3 * T_CLK);
    clocks(12);
    check(done === 1'b0 && cal === 1'b0, "wake with ok low: done or cal before ok");
    ok = 1'b1;
    clocks(1);
    ok = 1'b0;
    clocks(1);
    ok = 1'b1;
    wait_done("wake with ok low");
    check(edges <= 3, $sformatf("wake with ok low: done %0d clocks after ok rose", edges));
    check_wake("wake with ok low");
    ok = 1'b0;
    clocks(10);
    check(done === 1'b1, "wake, ok drop after done: done lost");
    check_wake("wake, ok drop after done");
    ok = 1'b1;
    watch = 1'b0;

    // keep = 1 after a VDDA power-on: no valid code, so a search
    vddd_loss("power-on");
    por = 1'b1;
    #(T_CLK);
    por = 1'b0;
    check(trim_a === 6'b100000 && valid_a === 1'b0 && endc_a === 1'b0, "power-on: latches not preset");
    vos_mv = 6.6;
    ok = 1'b1;
    keep = 1'b1;
    reset_pulse(3 * T_CLK);
    wait_done("keep with no valid code");
    check_code("keep with no valid code");
    wake("wake after power-on");

    // rst_n and keep in every order around the release: keep is sampled on the third edge
    // after the release, 2.25 clocks after it here. Each case starts from the code the last
    // one left, valid either way.
    for (int rising = 0; rising < 2; rising++)
      foreach (keep_times[i]) begin
        name = $sformatf("keep %s %0.2f clocks from the release", (rising != 0) ? "rising" : "falling",
                         keep_times[i]);
        check(valid_a === 1'b1, {name, ": no valid code before"});
        vos_mv = -1.5 + 0.7 * i + rising;
        keep_final = (rising != 0);
        expect_wake = (keep_times[i] < 2.25) ? keep_final : !keep_final;
        watch_name = name;
        watch = expect_wake;
        keep = !keep_final;
        @(negedge clk);
        #(T_CLK / 4);
        fork
          begin #(2 * T_CLK); rst_n = 1'b0; #(3 * T_CLK); rst_n = 1'b1; end
          begin #((5.0 + keep_times[i]) * T_CLK); keep = keep_final; end
        join
        wait_done(name);
        if (expect_wake) check_wake(name);
        else check_code(name);
        watch = 1'b0;
      end

    // VDDD lost at every point of a search, then a wake with keep = 1. From a power-on
    // (valid = 0) the wake must search. From a valid code recalibrated with keep = 0 it
    // must search once cal has risen (valid cleared), and keep the old code before that.
    for (int from_valid = 0; from_valid < 2; from_valid++)
      for (int point = 0; point < LOSS_POINTS; point++) begin
        name = $sformatf("VDDD lost at point %0d, %s", point, (from_valid != 0) ? "recalibrating" : "after power-on");
        if (from_valid != 0) begin
          if (valid_a !== 1'b1) calibrate(2.0, 0.0, {name, ", before"});
        end else begin
          vddd_loss({name, ", power-on"});
          por = 1'b1;
          #(T_CLK);
          por = 1'b0;
        end
        vos_mv = -3.0 + 0.25 * point + from_valid;
        vcmp_mv = 0.0;
        ok = 1'b1;
        keep = 1'b0;
        reset_pulse(3 * T_CLK);
        run_to(point);
        if (point == 22) check_code({name, ", before"});
        expect_wake = (from_valid != 0 && point == 0) || point == 22;
        vddd_loss(name);
        check(valid_a === expect_wake, $sformatf("%s: valid %b", name, valid_a));
        vos_mv = vos_mv + 2.0;
        ok = 1'b1;
        keep = 1'b1;
        watch_name = name;
        watch = expect_wake;
        #(T_CLK);
        rst_n = 1'b1;
        wait_done(name);
        if (expect_wake) check_wake({name, ", wake"});
        else check_code({name, ", wake"});
        watch = 1'b0;
      end

    $display("calibrations = %0d", calibrations);
    $display("wakes = %0d", wakes);
    $display("random_decisions = %0d", random_decisions);
    $display("clocks = %0d", int'($realtime / T_CLK));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
