* bg_startup: start-up of the reference core (IHP SG13G2). Hand-written.
* Sense: Psn is a 1/32 copy of P0 (gate vg), so it carries ~1/64 of a core branch's current;
* Nd/Nsn take four times it and pull su down. Mld is a ~40 nA always-on load that pulls su up.
* While the copy is below the load, su is high and Mpu lifts vn (the gate of the core's Mx), so
* Mx, P0 and the mirror (P1..P3) and the OTA tail conduct, and the OTA, now biased, takes vn
* over; su falls once a branch carries ~30 % of its running current (DR-1: the release follows
* the core's own current, not a voltage near the zero-current state). ok = 1 (a VDDD level)
* follows su low. Once settled: su ~0, Mpu off (its leakage into vn is an untrimmed offset,
* DR-11: long and narrow); from VDDA flow Psn (~16 nA) and Mld (~40 nA), from VDDD Mvl's
* ~20 nA. ok also needs vref above ~0.5 V, so it means 'VDDA and the core are up'.
* (A first cut pulled vg down instead; it relaxed for tens of us on a fast ramp, see the
* design failures.)
.subckt bg_startup vdda vddd vssa vg vref vn ok
* sense copy: 0.5/32 um against P0's 2/4 um (W/L 1/32): ~16 nA at the running point
XMpsn nd vg vdda vdda sg13_hv_pmos w=0.5u l=32u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Nd: diode; Nsn: four units of it, so su is pulled down with four times the copy (~62 nA)
XMnd nd nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn1 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn2 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn3 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn4 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load: one 0.3/160 um PMOS, gate at vssa: ~40 nA (33 nA slow_cold, 43 nA fast_hot) whatever su
* is; it sets the release at 4 * I(Psn) = I(Mld), i.e. at ~60 % of the running current. (A stack
* of eight 0.3/40 um devices first: its inner nodes floated during the ramp, see the design
* failures.)
XMld su vssa vdda vdda sg13_hv_pmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sub = not su, on VDDA; no static current with su at a rail
XMip sub su vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin sub su vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Mpu: lifts vn while starting, ~1 uA at most (0.3/4 um); off (gate at vdda) it leaks pA
XMpu vn sub vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* vl: high while vref is below ~0.5 V (VDDA absent or the core still off), on VDDD; Mvl's
* 0.3/40 um load draws ~20 nA from VDDD once vref is up
XMvn vl vref vssa vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvl vl vssa vddd vddd sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ok = NOR(su, vl) on VDDD (hv gates take su's VDDA swing): high only with su low and vref up,
* so a VDDA still ramping after VDDD cannot start the calibration (DR-7)
XMop1 okp su vddd vddd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMop2 ok vl okp vddd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMon1 ok su vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMon2 ok vl vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire loads
Cw_su su vssa 3f
Cw_sub sub vssa 2f
Cw_nd nd vssa 2f
Cw_ok ok vssa 3f
Cw_vl vl vssa 2f
Cw_okp okp vssa 1f
.ends bg_startup
