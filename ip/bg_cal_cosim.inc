* bg_cal_dig: the calibration logic bg_cal (rtl/bg_cal.sv) as a d_cosim instance.
* The shared library is built by Verilator through ngspice's vlnggen from
* rtl/bg_cal_cosim.sv and rtl/bg_cal.sv into build/cosim/bg_cal_cosim.so.
* $ROOT stands for the project root and is replaced at run time.
*
* The bridges work at VDDD levels and take them from the parameter vddd (volts),
* which the deck or the corner sets; the pin vddd is the same supply, kept for
* the wiring of the parent and not loaded here (the bridges are behavioural).
* Inputs: 0.3*vddd / 0.7*vddd thresholds; between them the previous level is
* held (d_cosim with Verilator is two-state). Outputs: 0 to vddd, 1 ns edges,
* unloaded: each analog block loads its own input with its own gates.

.subckt bg_cal_dig vddd clk rst_n cmp ok trim5 trim4 trim3 trim2 trim1 trim0
+ cal pre cmp_clk done flag

.model bg_cal_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
+ rise_delay=1n fall_delay=1n
.model bg_cal_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=1n t_fall=1n
.model bg_cal_sar d_cosim simulation="$ROOT/build/cosim/bg_cal_cosim.so"

* Input vector din = {ok, cmp, rst_n, clk}, listed MSB first.
ain [ok cmp rst_n clk] [ok_d cmp_d rst_n_d clk_d] bg_cal_adc

* Output vector dout = {flag, done, cmp_clk, pre, cal, trim[5:0]}, MSB first.
asar [ok_d cmp_d rst_n_d clk_d]
+ [flag_d done_d cmp_clk_d pre_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ bg_cal_sar

aout [flag_d done_d cmp_clk_d pre_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [flag done cmp_clk pre cal trim5 trim4 trim3 trim2 trim1 trim0] bg_cal_dac

.ends bg_cal_dig
