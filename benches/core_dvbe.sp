* core_dvbe: delta V_BE of the bandgap core at equal branch currents
* A bench source sweeps vn in place of the error amplifier's output. The loop rests where
* v1 = v2, and there v(v1) - v(e2) is the delta V_BE of Q1 (8 units) against Q2 (64 units).
* Prints vn_v, vref_v and dvbe_mv at that point, and dvbe_ratio = dvbe / (kT/q * ln 8).
.param vdd=1.8
vdda vdda 0 {vdd}
vn vn 0 0.6
xcore vdda 0 vn vg v1 v2 vref bg_core
* temperature of the run, as a voltage
btemp tc 0 v=temper
.control
* 2 mV steps: the same ratio as 0.5 mV at tt (1.0234) in a third of the time
dc vn 0.3 1.3 2m
let dv = v(v1) - v(v2)
let dvbe = v(v1) - v(xcore.e2)
meas dc vn_v when dv=0 fall=last
meas dc dvbe_v find dvbe when dv=0 fall=last
meas dc vref_v find v(vref) when dv=0 fall=last
meas dc temp_c find v(tc) at=vn_v
let dvbe_mv = 1000 * dvbe_v
let vt = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
let dvbe_ratio = dvbe_v / (vt * ln(8))
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ratio = $&dvbe_ratio"
.endc
.end
