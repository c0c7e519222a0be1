* bg: the whole self-calibrating reference as the benches see it (IHP SG13G2). Hand-written.
* bg_analog (transistors) and bg_logic: the calibration logic bg_cal as a d_cosim instance
* (rtl/bg_cal.sv through Verilator), its output drivers on VDDD and its routes.
.include bg_analog.spice
.include bg_cal_cosim.inc
.subckt bg vdda vddd vssa clk rst_n keep vref done flag
xana vdda vddd vssa vref t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag q ok valid endc bg_analog
xlog vddd vssa clk rst_n keep q ok valid endc t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag bg_logic
.ends bg

* The bridges work at the parameter vddd's levels, so every output passes an inverter powered
* from the vddd pin: with VDDD off, the logic's outputs fall to 0 V as a gated rail's cells do.
.subckt bg_logic vddd vssa clk rst_n keep q ok valid endc t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag
xdig vddd clk rst_n qd okd keep validd endcd d5 d4 d3 d2 d1 d0 cald pred cmpclkd doned flagd bg_cal_dig
* output drivers, inverting the inverted outputs of bg_cal_dig
xb5 d5 b5 vddd vssa bg_drive
xb4 d4 b4 vddd vssa bg_drive
xb3 d3 b3 vddd vssa bg_drive
xb2 d2 b2 vddd vssa bg_drive
xb1 d1 b1 vddd vssa bg_drive
xb0 d0 b0 vddd vssa bg_drive
xbc cald bc vddd vssa bg_drive
xbp pred bp vddd vssa bg_drive
xbk cmpclkd bk vddd vssa bg_drive
xbd doned bd vddd vssa bg_drive
xbf flagd bf vddd vssa bg_drive
* routes to the analog part: ~1 kOhm of wire, ~10 fF
r5 b5 t5 1k
r4 b4 t4 1k
r3 b3 t3 1k
r2 b2 t2 1k
r1 b1 t1 1k
r0 b0 t0 1k
rc bc cal 1k
rp bp pre 1k
rk bk cmpclk 1k
rd bd done 1k
rf bf flag 1k
c5 t5 vssa 10f
c4 t4 vssa 10f
c3 t3 vssa 10f
c2 t2 vssa 10f
c1 t1 vssa 10f
c0 t0 vssa 10f
cc cal vssa 10f
cp pre vssa 10f
ck cmpclk vssa 10f
cd done vssa 10f
cf flag vssa 10f
* routes from the analog part
rq q qd 1k
rok ok okd 1k
rv valid validd 1k
re endc endcd 1k
cqd qd vssa 10f
cokd okd vssa 10f
cvd validd vssa 10f
ced endcd vssa 10f
.ends bg_logic

* output driver: one inverter of 1.2 V devices, the output stage of a small standard cell,
* fed by the inverted bridge of bg_cal_dig
.subckt bg_drive a y vddd vssa
* ~1 ns into the 1 kOhm route and a shifter's ~10 fF, P about 1.5x N
XN1 y a vssa vssa sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XP1 y a vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
.ends bg_drive
