* bg_calswitch: calibration switches, the held level Cr and its preset follower (IHP SG13G2).
* Hand-written.
* cal = 0 (normal): SA joins v2 to inn, SO joins out to vn, SR keeps vr = vn.
* cal = 1 (calibrate): SB shorts inn to inp (both at v1), SO and SR open, so vn holds on
*   Cc (the core keeps its bias) and vr holds the closed-loop output level on Cr.
* pre = 1: SP presets out to vf, a unity-gain follower of vr that runs only while cal = 1, so
*   Cr carries only the follower's gate and no preset walks vr (DR-18, DR-25).
* Every switched node sits at 0.55 to 0.9 V, so NMOS switches with their gates at VDDA
* (V_GS >= 0.9 V) are on; a PMOS there would not be. cal/calb and pre/preb come from
* bg_levelshift (VDDA).
.subckt bg_calswitch vdda vssa vbp cal calb pre preb v2 inp inn out vn vr
* SA: v2 to inn, on in normal operation
XSA v2 calb inn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SB: inp to inn, on during calibration (inputs shorted at v1's common mode)
XSB inp cal inn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SO: OTA output to vn (the loop), off during calibration
XSO out calb vn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SR: vr follows vn in normal operation; opens with cal, so vr keeps the closed-loop level
XSR vn calb vr vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SP: presets out to vf for one clock before each decision; twice SPd, whose source and
* drain both sit on out, so SPd takes back the half of SP's channel that goes to out (DR-22)
* 2/0.5 um: the OTA's ~10 nA, 0.5 us into a preset, dropped 0.9 mV across 1/0.5 um at ss, -20 C
XSP out pre vf vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPd out preb out vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower of vr, on only while cal = 1 (Mfe)
* pair 48/0.7 um: low V_SG, so the tail keeps ~0.18 V at ss, -20 C, 1.71 V (DR-31). Bulk at
* vdda: tied to ftail, the well's charge kicked vr by ~0.1 V as cal rose.
* tail: three mirror units' current in two 9/12 um devices (1.3 uA at tt): the OTA still
* puts ~2 nA into vf at a preset's end, and vf - vr is that over the pair's gm
* mirror 4.5/16 um: V_GS near vr, so both sides' V_DS match (systematic offset < 0.1 mV)
XMfe ft calb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMft1 ftail vbp ft vdda sg13_hv_pmos w=9u l=12u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMft2 ftail vbp ft vdda sg13_hv_pmos w=9u l=12u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMf1 fd vr ftail vdda sg13_hv_pmos w=48u l=0.7u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMf2 vf vf ftail vdda sg13_hv_pmos w=48u l=0.7u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMfn1 fd fd vssa vssa sg13_hv_nmos w=4.5u l=16u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMfn2 vf fd vssa vssa sg13_hv_nmos w=4.5u l=16u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
* Cr: 36x36 um cap_cmim, ~2 pF: holds the level against the switches' charge and leakage
XCr vr vssa cap_cmim w=36u l=36u
* estimated wire loads
Cw_inn inn vssa 3f
Cw_vr vr vssa 5f
Cw_vf vf vssa 5f
Cw_fd fd vssa 2f
Cw_ftail ftail vssa 4f
Cw_ft ft vssa 1f
.ends bg_calswitch
