* bg_cal_dig: the calibration logic (rtl/bg_cal.sv) as a d_cosim instance, built by make cosim

* The bridges take their levels from the parameter vddd, which the deck or the corner sets.
* The pin vddd is the same supply, kept for the parent's wiring and not loaded here.
* Inputs switch at 0.3 and 0.7 of vddd and hold their last level in between, since
* d_cosim with Verilator is two-state. Outputs are unloaded and inverted (0 V for a 1):
* each drives one inverter of bg_logic's drivers.

.subckt bg_cal_dig vddd clk rst_n cmp ok keep valid endc trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+ cal_b pre_b cmp_clk_b done_b flag_b

.model bg_cal_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
+ rise_delay=1n fall_delay=1n
.model bg_cal_dac dac_bridge out_low={vddd} out_high=0 out_undef={0.5*vddd}
+ t_rise=1n t_fall=1n
.model bg_cal_sar d_cosim simulation="$ROOT/build/cosim/bg_cal_cosim.so"

* din = {endc, valid, keep, ok, cmp, rst_n, clk}, MSB first
ain [endc valid keep ok cmp rst_n clk] [endc_d valid_d keep_d ok_d cmp_d rst_n_d clk_d] bg_cal_adc

* dout = {flag, done, cmp_clk, pre, cal, trim[5:0]}, MSB first
asar [endc_d valid_d keep_d ok_d cmp_d rst_n_d clk_d]
+ [flag_d done_d cmp_clk_d pre_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ bg_cal_sar

aout [flag_d done_d cmp_clk_d pre_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [flag_b done_b cmp_clk_b pre_b cal_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b] bg_cal_dac

.ends bg_cal_dig
