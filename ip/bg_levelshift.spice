* bg_levelshift: VDDD (1.08..1.32 V) to VDDA (1.71..1.89 V) level shifter (IHP SG13G2).
* a is a VDDD logic level; y = a and yb = not a swing vssa..vdda.
* Cross-coupled hv latch: only NMOS gates look at VDDD levels, so no PMOS on VDDA is
* ever half on and neither state draws current (leakage only).
* VDDD absent (vddd = a = 0): pd rides up with vdda through Cpd and the off PMOS
* leaker MPL, MNR pulls n2 low and Cn1 lifts n1 with vdda: the latch rests with n1 high,
* y low, yb high, whatever the vdda ramp. Once VDDD is up MND holds pd at vssa and MNR is
* off; the cost is MPL's off-state leakage (pd = 0, gate and source at vdda), pA.
* VDDD lost later while VDDA stays: pd recovers only through MPL's leakage (fA cold), so a
* latched y = 1 is not cleared until VDDA cycles.
* Runs (scratch block benches, not kept; ngspice 45; tt, slow_cold, fast_hot, and mos_sf/mos_fs at both ends; 25 fF on y, yb):
* delay 1.0..5.3 ns; static current 0.6 pA (tt) .. 0.13 nA (fast_hot) from vdda, < 14 pA
* from vddd; vdda ramps of 1 us and 200 us with VDDD absent: y <= 27 mV, yb = vdda, also
* in 10 mismatch samples each at slow_cold and fast_hot.
.subckt bg_levelshift vddd vdda vssa a y yb
* input inverter on VDDD, hv devices: hv leakage is ~1000x below lv at fast_hot
XMIP ab a vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN ab a vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-downs: gate at VDDD only (1.08 V at slow_cold, V_TN ~0.66 V): wide, short
XMN1 n1 a vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 n2 ab vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled pull-ups: narrow, long, so the NMOS wins at slow_cold
XMP1 n1 n2 vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 n2 n1 vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* power-on default: pd high while VDDD is absent
* Cpd: 4x4 um MIM (~24 fF) from vdda, ~8x the gate and junction load on pd: pd reaches
* ~0.89*vdda on a 1 us ramp
XCpd vdda pd cap_cmim w=4u l=4u
* MPL: off PMOS leaker, holds pd up on slow ramps at hot (its leakage beats MND's)
XMPL pd vdda vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MND: narrow and long: little leakage against MPL while off, still clamps pd once VDDD is up
XMND pd vddd vssa vssa sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Cn1: 3x3 um MIM (~14 fF) from vdda, several times n1's own load, so n1 follows a fast vdda
* ramp and y's PMOS stays off (without it y rose to 0.07-0.14*VDDA in the 1 us ramp, fast_hot/sf)
XCn1 vdda n1 cap_cmim w=3u l=3u
* MNR: pulls n2 low against MP2 during the ramp; off once pd = 0
XMNR n2 pd vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output inverters on VDDA: y = not n1, yb = not n2, 20 fF + wire load each;
* y's NMOS is the stronger device, yb's the PMOS, so at a few hundred mV of VDDA, with every
* device weak, y leans low and yb high
XMPY y n1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY y n1 vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPYB yb n2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNYB yb n2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire load
Cab ab vssa 2f
Cn1 n1 vssa 2f
Cn2 n2 vssa 2f
Cpdw pd vssa 1f
.ends bg_levelshift
