* powerup_vddd_first: DR-6, VDDD (and the logic) up first, VDDA ramping from 60 to 70 us,
* rst_n released at 72 us; run to 200 us.
.include powerup.sp
.param tva0=60u trel=72u tstop=200u
