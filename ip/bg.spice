* bg: the whole self-calibrating reference as the benches see it (IHP SG13G2). Hand-written.
* bg_analog (transistors) and bg_logic: the calibration logic bg_cal running as a d_cosim
* instance (rtl/bg_cal.sv through Verilator; bridges at {vddd} levels) with its routes. Each
* logic output reaches its analog input through a 1 kOhm route with an estimated 10 fF wire
* load, and q and ok reach the logic's input bridges the same way.
.include bg_analog.spice
.include bg_cal_cosim.inc
.subckt bg vdda vddd vssa clk rst_n vref done flag
xana vdda vddd vssa vref t5 t4 t3 t2 t1 t0 cal pre cmpclk q ok bg_analog
xlog vddd vssa clk rst_n q ok t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag bg_logic
.ends bg

* the logic and its routes to and from the analog part
.subckt bg_logic vddd vssa clk rst_n q ok t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag
xdig vddd clk rst_n qd okd d5 d4 d3 d2 d1 d0 cald pred cmpclkd done flag bg_cal_dig
* routes from the logic to the analog part: ~1 kOhm of driver and wire, ~10 fF
r5 d5 t5 1k
r4 d4 t4 1k
r3 d3 t3 1k
r2 d2 t2 1k
r1 d1 t1 1k
r0 d0 t0 1k
rc cald cal 1k
rp pred pre 1k
rk cmpclkd cmpclk 1k
c5 t5 vssa 10f
c4 t4 vssa 10f
c3 t3 vssa 10f
c2 t2 vssa 10f
c1 t1 vssa 10f
c0 t0 vssa 10f
cc cal vssa 10f
cp pre vssa 10f
ck cmpclk vssa 10f
* routes from the analog part to the logic
rq q qd 1k
rok ok okd 1k
cqd qd vssa 10f
cokd okd vssa 10f
.ends bg_logic
