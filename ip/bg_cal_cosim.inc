* bg_cal_dig: the calibration logic (rtl/bg_cal.sv) as a d_cosim instance, built by make cosim

* The bridges take their levels from the parameter vddd, which the deck or the corner sets.
* The pin vddd is the same supply, kept for the parent's wiring and not loaded here.
* Inputs switch at 0.3 and 0.7 of vddd and hold their last level in between, since
* d_cosim with Verilator is two-state. Outputs are unloaded: each analog block loads
* its own input.

.subckt bg_cal_dig vddd clk rst_n cmp ok keep valid endc trim5 trim4 trim3 trim2 trim1 trim0
+ cal pre cmp_clk done flag

.model bg_cal_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
+ rise_delay=1n fall_delay=1n
.model bg_cal_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=1n t_fall=1n
.model bg_cal_sar d_cosim simulation="$ROOT/build/cosim/bg_cal_cosim.so"

* din = {endc, valid, keep, ok, cmp, rst_n, clk}, MSB first
ain [endc valid keep ok cmp rst_n clk] [endc_d valid_d keep_d ok_d cmp_d rst_n_d clk_d] bg_cal_adc

* dout = {flag, done, cmp_clk, pre, cal, trim[5:0]}, MSB first
asar [endc_d valid_d keep_d ok_d cmp_d rst_n_d clk_d]
+ [flag_d done_d cmp_clk_d pre_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ bg_cal_sar

aout [flag_d done_d cmp_clk_d pre_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [flag done cmp_clk pre cal trim5 trim4 trim3 trim2 trim1 trim0] bg_cal_dac

.ends bg_cal_dig
