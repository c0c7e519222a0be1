* powerup_early_release: DR-14, a power-on reset that lets go before VDDA is there
* The powerup deck with VDDD ramping over 0 to 10 us, rst_n released at 1 us, and VDDA ramping
* from 20 to 30 us; the logic must wait for ok and calibrate as at a full supply. Run to 150 us.
.include powerup.sp
.param trel=1u tva0=20u tstop=150u
