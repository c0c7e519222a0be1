* noise: output noise density of V_REF, code held at 100000, cal = 0, 2 pF load
* .noise of the loop closed; ngspice's devices are silent in transient and it has no
* periodic noise, so this is the estimate the specification asks for. Prints vn_1k_uv
* (uV/rtHz at 1 kHz) and vn_100_uv.
.include $ROOT/ip/bg_analog.spice
.include held_code.inc
.include nodeset_xana.inc
.param vdd=1.8 vddd=1.2
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 {vddd}
xhold vddd t5 t4 t3 t2 t1 t0 cal pre clk done flag held_code
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc bg_analog
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
xcl vref 0 cap_cmim w=36.5u l=36.5u
.control
* noise first: after a separate op, ngspice's noise analysis did not converge here
noise v(vref) vdda dec 10 10 100k
setplot noise1
let vno = onoise_spectrum*1e6
* datasheet curve: frequency, density in uV/rtHz
wrdata noise_curve.txt vno
* ten points a decade from 10 Hz: index 10 is 100 Hz, index 20 is 1 kHz
let f100 = real(frequency[10])
let f1k = real(frequency[20])
let n100 = vno[10]
let n1k = vno[20]
echo "f_100_hz = $&f100"
echo "f_1k_hz = $&f1k"
echo "vn_100_uv = $&n100"
echo "vn_1k_uv = $&n1k"
.endc
.end
