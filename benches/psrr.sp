* psrr: supply rejection from VDDA to V_REF, code held at 100000, cal = 0, 2 pF load
* AC 1 V on VDDA; VDDD quiet. Prints psrr_10k_db = -20 log10 |v(vref)/v(vdda)| at 10 kHz,
* and the same at 100 Hz and 1 MHz for the datasheet curve.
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
op
ac dec 20 10 10meg
let rej = -db(v(vref))
* datasheet curve: frequency, rejection in dB
wrdata psrr_curve.txt rej
meas ac psrr_100_db find rej at=100
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1meg_db find rej at=1meg
.endc
.end
