* powerup_vdda_first: DR-6, VDDA up before VDDD; the level shifters must hold cal, pre and
* cmpclk at 0 until VDDD comes (cal_no_vddd_max_v), and the part calibrates once it has.
* The powerup deck with VDDD ramping from 60 to 70 us, rst_n released at 72 us, run to 200 us.
.include powerup.sp
.param tdd0=60u trel=72u tstop=200u
