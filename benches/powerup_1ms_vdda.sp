* powerup_1ms_vdda: DR-14 and DR-19, VDDA ramping over 1 ms from the start, rst_n released at
* 12 us; the logic must wait for ok until VDDA is in its range. Run to 1.12 ms.
.include powerup.sp
.param tva=1m tstop=1.12m
