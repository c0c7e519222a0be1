* bg_analog: the analog part of the self-calibrating reference, wiring its leaves (IHP SG13G2).
* Hand-written. The VDDD-level controls reach VDDA through twelve bg_levelshift latches, which
* keep the code, valid and the end-code bit while VDDD is off. V_REF's 2 pF load is the user's.
* bg_analog_open brings out vn and vns (the core and switch sides of vn, for the loop bench) and
* vddsu (the start-up's supply pin); bg_analog joins them.
.subckt bg_analog vdda vddd vssa vref trim5 trim4 trim3 trim2 trim1 trim0 cal pre cmpclk done flag
+ q ok valid endc
xa vdda vddd vssa vref trim5 trim4 trim3 trim2 trim1 trim0 cal pre cmpclk done flag q ok valid endc
+ vn vn vdda bg_analog_open
.ends bg_analog

.subckt bg_analog_open vdda vddd vssa vref trim5 trim4 trim3 trim2 trim1 trim0 cal pre cmpclk done
+ flag q ok valid endc vn vns vddsu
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
* start-up and supervisor: lifts vn while starting; ok at VDDD once the loop regulates (the
* OTA's out at its diode node d1, DR-19) and P3 is saturated; por, vlost and the valid logic
xsu vddsu vddd vssa vg vref vn out d1 cala calab doneab valida endca ok por vlost follow vset vclr
+ valid endc bg_startup

* trim latches: follow the logic while cal = 1 or valid = 0; por presets 100000
xls5 vddd vdda vssa trim5 follow por vssa ta5 tab5 bg_levelshift
xls4 vddd vdda vssa trim4 follow vssa por ta4 tab4 bg_levelshift
xls3 vddd vdda vssa trim3 follow vssa por ta3 tab3 bg_levelshift
xls2 vddd vdda vssa trim2 follow vssa por ta2 tab2 bg_levelshift
xls1 vddd vdda vssa trim1 follow vssa por ta1 tab1 bg_levelshift
xls0 vddd vdda vssa trim0 follow vssa por ta0 tab0 bg_levelshift

* controls: follow the logic; vlost forces them low
xlsc vddd vdda vssa cal vdda vssa vlost cala calab bg_levelshift
xlsp vddd vdda vssa pre vdda vssa vlost prea preab bg_levelshift
xlsk vddd vdda vssa cmpclk vdda vssa vlost clka clkab bg_levelshift
xlsd vddd vdda vssa done vdda vssa vlost donea doneab bg_levelshift

* valid: set by a finished search, cleared as cal rises or by por
xlsv vddd vdda vssa vssa vssa vset vclr valida validab bg_levelshift
* end-code bit: takes flag while vset is high
xlse vddd vdda vssa flag vset vssa por endca endcab bg_levelshift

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
Cw_por por vssa 10f
Cw_follow follow vssa 10f
Cw_vlost vlost vssa 8f
Cw_cala cala vssa 5f
Cw_calab calab vssa 5f
Cw_doneab doneab vssa 5f
Cw_vset vset vssa 5f
Cw_vclr vclr vssa 5f
Cw_valida valida vssa 5f
Cw_endca endca vssa 5f
.ends bg_analog_open
