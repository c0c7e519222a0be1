* bg_calswitch: calibration switches of the reference and the held level Cr (IHP SG13G2).
* Hand-written.
* cal = 0 (normal): SA joins v2 to inn, SO joins out to vn, SR keeps vr = vn.
* cal = 1 (calibrate): SB shorts inn to inp (both at v1), SO and SR open, so vn holds on
*   Cc (the core keeps its bias) and vr holds the closed-loop output level on Cr.
* pre = 1: SP presets out to vr before each decision (DR-2).
* Every node sits at 0.55 to 0.8 V, so NMOS switches with their gates at VDDA (V_GS >= 0.9 V)
* are on; a PMOS there would not be. cal/calb and pre/preb come from bg_levelshift (VDDA).
* Channel charge of a 0.5/0.5 um hv switch is ~0.2 fC: ~0.1 mV on Cc (2.4 pF), ~0.1 mV on Cr.
.subckt bg_calswitch vdda vssa cal calb pre preb v2 inp inn out vn vr
* SA: v2 to inn, on in normal operation
XSA v2 calb inn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SB: inp to inn, on during calibration (inputs shorted at v1's common mode)
XSB inp cal inn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SO: OTA output to vn (the loop), off during calibration
XSO out calb vn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SR: vr follows vn in normal operation; opens with cal, so vr keeps the closed-loop level
XSR vn calb vr vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SP: presets out to vr for half a clock before each decision
XSP out pre vr vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half-size dummy beside SP, driven by preb, takes back part of SP's charge on out
XSPd out preb out vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Cr: 36x36 um cap_cmim, ~2 pF: holds the level; 40x the out node, so a preset moves it little
XCr vr vssa cap_cmim w=36u l=36u
* estimated wire loads
Cw_inn inn vssa 3f
Cw_vr vr vssa 5f
.ends bg_calswitch
