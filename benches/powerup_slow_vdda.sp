* powerup_slow_vdda: DR-7, VDDD and rst_n first, VDDA ramping over 200 us after the release;
* the logic must wait for ok (V_REF up) and still calibrate.
* The powerup deck with VDDA ramping in 200 us, rst_n released at 12 us, run to 320 us.
.include powerup.sp
.param tva=200u tstop=320u
