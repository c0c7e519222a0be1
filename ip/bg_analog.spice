* bg_analog: the analog part of the self-calibrating reference, wiring its leaves (IHP SG13G2).
* Hand-written. Control inputs (trim5..trim0, cal, pre, cmpclk) and outputs (q, ok) are VDDD
* levels; nine bg_levelshift instances take the controls to VDDA. V_REF's 2 pF load is the
* user's (the benches carry it).
* bg_analog_open is the wiring with two nets brought out for the benches: vn and vns, the core
* and switch sides of vn (the loop bench breaks the loop there with its probe), and vddsu, the start-up
* block's supply pin (the start-up bench measures its current). bg_analog joins them.
.subckt bg_analog vdda vddd vssa vref trim5 trim4 trim3 trim2 trim1 trim0 cal pre cmpclk q ok
xa vdda vddd vssa vref trim5 trim4 trim3 trim2 trim1 trim0 cal pre cmpclk q ok vn vn vdda bg_analog_open
.ends bg_analog

.subckt bg_analog_open vdda vddd vssa vref trim5 trim4 trim3 trim2 trim1 trim0 cal pre cmpclk q ok vn vns vddsu
* core: vn sets the current, vg is the mirror gate, v1/v2 the sensed nodes
xcore vdda vssa vn vg v1 v2 vref bg_core
* error amplifier: inp = v1 directly, inn through SA (v2) or SB (v1); tail from vg
xota vdda vssa vg idac v1 inn out cala calab ta5 ta4 ta3 ta2 ta1 ta0 tab5 tab4 tab3 tab2 tab1 tab0 d1 bg_ota
* trim DAC's reference current
xtr vdda vssa vg vref idac bg_trimref
* calibration switches and the held level vr
xsw vdda vssa vg cala calab prea preab v2 v1 inn out vns vr bg_calswitch
* comparator: out against the held closed-loop level vr, clocked by cmpclk (VDDA level)
xcmp vdda vddd vssa out vr clka q bg_comparator
* start-up: senses the mirror's current through vg, lifts vn while starting; ok at VDDD once the
* loop regulates (the OTA's out at its diode node d1, DR-19)
xsu vddsu vddd vssa vg vref vn out d1 calab ok bg_startup
* level shifters, one a bit
xls5 vddd vdda vssa trim5 ta5 tab5 bg_levelshift
xls4 vddd vdda vssa trim4 ta4 tab4 bg_levelshift
xls3 vddd vdda vssa trim3 ta3 tab3 bg_levelshift
xls2 vddd vdda vssa trim2 ta2 tab2 bg_levelshift
xls1 vddd vdda vssa trim1 ta1 tab1 bg_levelshift
xls0 vddd vdda vssa trim0 ta0 tab0 bg_levelshift
xlsc vddd vdda vssa cal cala calab bg_levelshift
xlsp vddd vdda vssa pre prea preab bg_levelshift
xlsk vddd vdda vssa cmpclk clka clkab bg_levelshift
* estimated wire loads of the nets between blocks (routes of 50 to 200 um)
Cw_vn vn vssa 10f
Cw_vg vg vssa 15f
Cw_v1 v1 vssa 10f
Cw_v2 v2 vssa 10f
Cw_inn inn vssa 5f
Cw_out out vssa 10f
Cw_d1 d1 vssa 10f
Cw_vr vr vssa 5f
Cw_clka clka vssa 5f
.ends bg_analog_open
