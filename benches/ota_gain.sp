* ota_gain: open-loop DC gain of bg_ota at its running point, trim at 100000, cal = 0
* The fixture is built as in the core. vbp comes from one 6u/12u PMOS unit as a diode at 0.5 uA,
* so the two tail units carry 1 uA. idac gets 0.125 uA, the inputs sit at v1's level (8 npn13G2
* units at 1 uA, 0.6 V at 27 C), and out drives three 4u/16u units like Mx into a diode like P0.
* In the loop, out rests at the V_GS of one load unit at 0.5 uA (vrep). A DC servo holds it
* there: inn gets vcm + v(out) - v(vrep) through 1 GOhm with 1 F to ground, which leaves the
* servo open above a nanohertz, so v(out)/v(inp) at 0.1 Hz is the open-loop gain.
* Prints gain_db from the in-phase part of v(out); an inverting amplifier gives no figure.
.param vdd=1.8
vdda vdda 0 {vdd}

* vbp: one tail unit as a diode
xpb vbp vbp vdda vdda sg13_hv_pmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
ibp vbp 0 0.5u

* DAC reference current into the diode bank
iidac vdda idac 0.125u

* input common mode: v1's diode, 8 units
iq1 vdda vcm 1u
xq0 vcm vcm 0 0 npn13G2 Nx=1
xq1 vcm vcm 0 0 npn13G2 Nx=1
xq2 vcm vcm 0 0 npn13G2 Nx=1
xq3 vcm vcm 0 0 npn13G2 Nx=1
xq4 vcm vcm 0 0 npn13G2 Nx=1
xq5 vcm vcm 0 0 npn13G2 Nx=1
xq6 vcm vcm 0 0 npn13G2 Nx=1
xq7 vcm vcm 0 0 npn13G2 Nx=1
vin inp vcm dc 0 ac 1

* output level in use: one load unit at 0.5 uA
xrep vrep vrep 0 0 sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
irep vdda vrep 0.5u

* DC servo to inn
efb fb 0 vol='v(vcm) + v(out) - v(vrep)'
rfb fb inn 1g
cfb inn 0 1

* load: 3 units like the core's Mx, drains on a 3-unit PMOS diode like P0
xmx0 vgx out 0 0 sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx1 vgx out 0 0 sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx2 vgx out 0 0 sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp0a vgx vgx vdda vdda sg13_hv_pmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp0b vgx vgx vdda vdda sg13_hv_pmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp0c vgx vgx vdda vdda sg13_hv_pmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* code 100000 (t5 = 1, tb4..tb0 = 1), cal = 0 (calb = 1)
*    vdda vssa vbp idac inp inn out cal calb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 d1
xdut vdda 0 vbp idac inp inn out 0 vdda vdda 0 0 0 0 0 0 vdda vdda vdda vdda vdda d1 bg_ota

.nodeset v(out)=0.75 v(inn)=0.6 v(vcm)=0.6 v(vbp)=1.0 v(idac)=0.5 v(vgx)=1.0 v(vrep)=0.75
.control
op
print v(out) v(vrep) v(inp) v(inn) v(vbp)
ac lin 1 0.1 0.1
let gain = 20*log10(real(v(out)))
echo "gain_db = $&gain"
.endc
.end
