* bg_levelshift: VDDD-to-VDDA level shifter and retention latch (IHP SG13G2). Hand-written.
* y follows a while en is high; s sets y = 1 and r clears it; otherwise the latch on VDDA holds,
* with VDDD present or not. Every node rests at a rail, so either state draws leakage only.
.subckt bg_levelshift vddd vdda vssa a en s r y yb
* input inverter on VDDD, hv devices: hv leakage is ~1000x below lv at fast_hot
XMIP ab a vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN ab a vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* write stacks: data gate at VDDD (1.08 V at slow_cold), wide and short
XMN1 n1 a x1 vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME1 x1 en vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 n2 ab x2 vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME2 x2 en vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch: keepers narrow and long, so a stack wins at slow_cold. MK2 stronger and MK1 longer
* than their twins, with y's NMOS wide, so that the cell leans to y low at power-up, before por
* or vlost reach it (y rose to VDDA in 4 of 9 ramps at fast_hot with a symmetric latch).
* MP2 stays at 0.5/1 um: at 0.5/2 um n2 rose slowly, yb fell 1.4 ns later, and the MSB's late
* edge moved the preset's ringing out of the follower's 500 ns; the lean is weaker for it
* (Design failures)
XMP1 n1 n2 vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 n2 n1 vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK1 n1 n2 vssa vssa sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK2 n2 n1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set and reset: VDDA gates, beat a stack
XMS n1 s vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR n2 r vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs: y = not n1, yb = not n2
XMPY y n1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY y n1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPYB yb n2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNYB yb n2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
Cab ab vssa 2f
Cn1 n1 vssa 2f
Cn2 n2 vssa 2f
Cx1 x1 vssa 0.5f
Cx2 x2 vssa 0.5f
.ends bg_levelshift
