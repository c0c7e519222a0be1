* okrise: ok after a 1 us VDDA ramp from zero, with the code held as after reset
.include $ROOT/ip/bg_analog.spice
.include held_code.inc
* the start-up bench's tolerances, with the power-up decks' reltol (ok_rises: 20 of 20 samples
* at slow_cold in 40 % less CPU, DR-38)
.option abstol=1e-13 chgtol=1e-16 reltol=1e-3
.param vdd=1.8 vddd=1.2
vdda vdda 0 pwl 0 0 1u {vdd}
vddd vddd 0 {vddd}
xhold vddd t5 t4 t3 t2 t1 t0 cal pre clk done flag held_code
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc bg_analog
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
xcl vref 0 cap_cmim w=36.5u l=36.5u
.control
save vref ok
* 44 us past the ramp, as the start-up bench
tran 50n 45u 0 200n
let n = length(time) - 1
let okh = v(ok) gt 0.6
let tok = maximum(time*(1 - okh))*1e6
let okend = okh[n]
let vend = v(vref)[n]
echo "t_ok_us = $&tok"
echo "vref_v = $&vend"
echo "ok_high = $&okend"
.endc
.end
