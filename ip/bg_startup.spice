* bg_startup: start-up of the reference core and its ok flag (IHP SG13G2). Hand-written.
* su high means starting: Mpu lifts vn (Mx's gate), so Mx, P0, the mirror and the OTA's tail
* conduct and the OTA takes vn over. su is the node between the load Mld and the pull-down Nsn,
* a 4x NMOS copy of a PMOS copy of the mirror. Mld's gate is V_REF: with the core off it is fully
* on (V_SG = VDDA), so the zero state always fires; as V_REF rises it fades to nA, so the running
* state sees the pull-down's ~40 nA against a few nA of load and never fires (DR-13, DR-24).
* Release is its own hysteresis: V_REF up weakens the load, and Mhy adds pull-down once sub is high.
* ok (VDDD) = okA shifted down, okA = NOR(su, vsn, urg) on VDDA: vsn is high while VDDA - V_REF
* is too small for the OTA's tail and the mirror to saturate (vsa: Mva at V_SG = VDDA - V_REF
* against a copy of the core current); urg is high while the loop is out of regulation (the OTA's
* output away from its diode node d1, or its tail starved). VDDA - V_REF alone cannot see a short
* supply, since V_REF falls with it (DR-19), so ok rests low until the loop regulates (DR-14, DR-19).
* Ports out, d1 and calb: the OTA's output and diode node (gates only) and cal's VDDA complement.
.subckt bg_startup vdda vddd vssa vg vref vn out d1 calb ok
* sense copy: 0.5/48 um against the mirror's 6/12 um unit (W/L 1/48 of it): ~10 nA at tt
XMpsn nd vg vdda vdda sg13_hv_pmos w=0.5u l=48u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Nd: diode; Nsn: four units of it pull su down with ~40 nA; Nvs: one unit sinks ~10 nA from vsa
XMnd nd nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn1 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn2 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn3 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn4 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnvs vsa nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load: 0.3/80 um with its gate on V_REF: ~0.1 uA with the core off, ~1 nA once V_REF is up
XMld su vref vdda vdda sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* hysteresis: one more pull-down unit once released (sub high)
XMhy su sub hy vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhyn hy nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sub = not su, on VDDA; no static current with su at a rail
XMip sub su vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin sub su vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Mpu: lifts vn while starting, ~1 uA at most (0.3/4 um); off (gate at vdda) it leaks pA
XMpu vn sub vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* supply check: Mva (V_SG = VDDA - V_REF, weak inversion, wide so that ss at -20 C still passes at
* 1.71 V) against Nvs's copy; vsa high once VDDA - V_REF passes ~0.4 V (VDDA ~1.45 V at tt)
XMva vsa vref vdda vdda sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* vsn = not vsa, on VDDA
XMsp vsn vsa vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsn vsn vsa vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* regulation check (DR-19): the loop is in regulation when the OTA's output out sits at its
* diode node d1 (Mx and the load unit carry the same current) with the OTA's tail conducting.
* A short supply either rails out away from d1 or starves the tail (d1 near 0).
* Pair Mda (out, 1 unit) against Mdb (d1, 8 units) on Mdt's ~5 nA. Mdb's share, mirrored by
* Mpd/Mpm, pulls rg up; Mda's share and If (~1.2 nA) pull it down. rg high (in regulation)
* needs Mdb's share above Mda's + If, i.e. out - d1 < nVt*ln 4.8 (~45 mV at -20 C, ~65 mV at
* 85 C) and a tail current in the OTA; in regulation out - d1 is ~15 mV. Units 1/2 um:
* sigma(V_T) ~4 mV for the pair, ~5 fF of gate on out and ~40 fF on d1
* Mdt: two Nd units in series, half of Nd's current (the start-up current row: ~100 nA at most)
XMdt1 dt nd dtm vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdt2 dtm nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMda rg out dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb1 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb2 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb3 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb4 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb5 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb6 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb7 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb8 pd d1 dt vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd pd pd vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpm rg pd vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* If: four 1/8 um devices in series (each half an Nd unit), a quarter of Mdt's current
XMf1 rg nd f1 vssa sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf2 f1 nd f2 vssa sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf3 f2 nd f3 vssa sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf4 f3 nd vssa vssa sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Mpc: holds rg high while cal = 1 (out is off the loop and swings with the search)
XMpc rg calb vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* urg = not rg, on VDDA
XMgp urg rg vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn urg rg vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* okA = NOR(su, vsn, urg) on VDDA
XMap1 oka1 su vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMap2 oka2 vsn oka1 vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMap3 oka urg oka2 vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMan1 oka su vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMan2 oka vsn vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMan3 oka urg vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* down to VDDD: two inverters with hv gates; okA at 0 (VDDA absent) holds okb at VDDD and ok
* low, whatever VDDD does. The first one's pull-down runs through the diode Mbd, so okb falls
* only once okA passes about two thresholds (a blip of okA to 0.82 V did not pass at fast_hot_low
* in a scratch ramp): below ~0.8 V of VDDA the checks above have no current to decide with
XMbp okb oka vddd vddd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn okb oka bs vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbd bs bs vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMop ok okb vddd vddd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMon ok okb vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire loads
Cw_su su vssa 3f
Cw_sub sub vssa 2f
Cw_nd nd vssa 2f
Cw_hy hy vssa 1f
Cw_vsa vsa vssa 2f
Cw_vsn vsn vssa 2f
Cw_oka oka vssa 2f
Cw_oka1 oka1 vssa 1f
Cw_oka2 oka2 vssa 1f
Cw_dt dt vssa 1f
Cw_dtm dtm vssa 1f
Cw_pd pd vssa 1f
Cw_rg rg vssa 2f
Cw_urg urg vssa 2f
Cw_okb okb vssa 2f
Cw_bs bs vssa 1f
Cw_ok ok vssa 3f
.ends bg_startup
