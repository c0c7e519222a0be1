* bg_startup: start-up, ok flag and VDDA-side supervisor of the reference (IHP SG13G2). Hand-written.
* su is high while the core starts: the load Mld (gate on V_REF) beats the pull-down Nsn, a copy of
* the mirror's current, only while V_REF is low (DR-13, DR-24). okA = NOR(su, vsn, urg): vsn is high
* while P3 is out of saturation (DR-39), urg while the loop is out of regulation (DR-19).
.subckt bg_startup vdda vddd vssa vg vref vn out d1 cala calab doneab valida endca ok por vlost
+ follow vset vclr valid endc
* sense copy: 0.5/48 um against the mirror's 6/12 um unit (W/L 1/48 of it): ~10 nA at tt
XMpsn nd vg vdda vdda sg13_hv_pmos w=0.5u l=48u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Nd: diode; Nsn: four units of it pull su down with ~40 nA
XMnd nd nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn1 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn2 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn3 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnsn4 su nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load: 0.3/80 um with its gate on V_REF: ~0.1 uA with the core off, ~1 nA once V_REF is up
XMld su vref vdda vdda sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Csu: 3x3 um MIM (~14 fF) from vdda, so su rides a VDDA ramp against the kick of sub through
* Min and Mip (su read -50 mV at VDDA 0.9 V without it, and por rose only at 1.35 V, tt)
XCsu vdda su cap_cmim w=3u l=3u
* hysteresis: one more pull-down unit once released (sub high)
XMhy su sub hy vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhyn hy nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sub = not su, on VDDA; no static current with su at a rail
XMip sub su vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin sub su vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Mpu: lifts vn while starting, ~1 uA at most (0.3/4 um); off (gate at vdda) it leaks pA
XMpu vn sub vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* supply check: Msc is a quarter of a P3 unit (same L) with its source and well at V_REF, so it
* conducts only as P3's V_SD nears saturation's edge: its current is at least a quarter of P3's
* reverse share in any inversion. Against Mks's ~0.6 nA (1/200 of the quarter unit's) vsa stays
* low while P3 is saturated; once it is not, Mvg pulls vok low against Mpv (~10 nA, narrow for
* less gate on vg). It trips at a V_SD of 0.32 (slow_cold) to 0.40 V (fast_hot), where P3 is
* within 0.01 % of saturated (0.2 % at 0.22 to 0.27 V). A whole unit here stopped the start-up
* bench at tt ('timestep too small' at vg as V_REF overshot to 1.35 V); a half unit, with Mpv at
* 0.5/48 um, lowered vg's pole from 206 to 181 kHz at tt
XMsc vsa vg vref vref sg13_hv_pmos w=1.5u l=12u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMks1 vsa nd ks1 vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMks2 ks1 nd ks2 vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMks3 ks2 nd ks3 vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMks4 ks3 nd vssa vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvg vok vsa vssa vssa sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpv vok vg vdda vdda sg13_hv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* vsn = not vok, on VDDA
XMsp vsn vok vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsn vsn vok vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* regulation check (DR-19): the loop is in regulation when the OTA's output out sits at its
* diode node d1 (Mx and the load unit carry the same current) with the OTA's tail conducting.
* A short supply either rails out away from d1 or starves the tail (d1 near 0).
* Pair Mda (out, 0.5/2 um) against Mdb (d1, 8 units of 1/2 um) on Mdt's ~5 nA. Mdb's share,
* mirrored by Mpd/Mpm, pulls rg up; Mda's share and If (~1.2 nA) pull it down. rg high (in
* regulation) needs Mdb's share above Mda's + If, i.e. out - d1 < nVt*ln 9.8 (~65 mV at -20 C);
* in regulation out - d1 is ~15 mV. A W/L ratio of 8 (~45 mV) let a sample at slow_cold keep ok
* low; 16 units on d1 fixed that but their 80 fF slowed the amplifier, and decide failed at
* slow_cold (Design failures), so the ratio of 16 comes from Mda's width: ~40 fF on d1, ~2 fF on out
* Mdt: two Nd units in series, half of Nd's current (the start-up current row: ~100 nA at most)
XMdt1 dt nd dtm vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdt2 dtm nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMda rg out dt vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
XMpc rg calab vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
* por = not sub: high while starting
XMpop por sub vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpon por sub vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VDDD-low detector: Mvl (gate on VDDD) against Mpl, four times Mpb's branch, which is Mkd's 1/32
* of Nd. Mpl's gate is its own diode pb, not vg: dl swings rail to rail, and Mpl's channel charge
* on vg moved V_REF by 1 to 3 mV at each VDDD edge (tt). Mpb and Mpl are short to keep pb's
* capacitance low: pb slews ~0.5 V on Mkd's fraction of a nA once the core runs
XMkd1 pb nd kd1 vssa sg13_hv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkd2 kd1 nd kd2 vssa sg13_hv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkd3 kd2 nd kd3 vssa sg13_hv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkd4 kd3 nd vssa vssa sg13_hv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpb pb pb vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpl dl pb vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvl dl vddd vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdlp dlb dl vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdln dlb dl vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* vlost = NAND(dlb, sub): also high while starting, since dl floats until the mirror runs
XMlp1 vlost dlb vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp2 vlost sub vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMln1 vlost dlb ln vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMln2 ln sub vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* follow = NAND(calab, valida)
XMfp1 follow calab vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfp2 follow valida vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfn1 follow calab fn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfn2 fn valida vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vset = NOR(cala, doneab)
XMsp1 vs1 cala vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsp2 vset doneab vs1 vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsn1 vset cala vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsn2 vset doneab vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vclr = NAND(calab, sub) = cala OR por
XMcp1 vclr calab vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp2 vclr sub vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcn1 vclr calab cn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcn2 cn sub vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* valid and endc down to VDDD, as ok
XMvbp validb valida vddd vddd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvbn validb valida vbs vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvbd vbs vbs vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvop valid validb vddd vddd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvon valid validb vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMebp endcb endca vddd vddd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMebn endcb endca ebs vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMebd ebs ebs vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMeop endc endcb vddd vddd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMeon endc endcb vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
Cw_su su vssa 3f
Cw_sub sub vssa 2f
Cw_nd nd vssa 2f
Cw_hy hy vssa 1f
Cw_vsa vsa vssa 2f
Cw_ks ks1 vssa 1f
Cw_vok vok vssa 1f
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
Cw_por por vssa 1f
Cw_dl dl vssa 1f
Cw_pb pb vssa 1f
Cw_kd kd1 vssa 1f
Cw_dlb dlb vssa 1f
Cw_vlost vlost vssa 1f
Cw_ln ln vssa 0.5f
Cw_follow follow vssa 1f
Cw_fn fn vssa 0.5f
Cw_vs1 vs1 vssa 0.5f
Cw_vset vset vssa 1f
Cw_vclr vclr vssa 1f
Cw_cn cn vssa 0.5f
Cw_validb validb vssa 1f
Cw_vbs vbs vssa 1f
Cw_valid valid vssa 3f
Cw_endcb endcb vssa 1f
Cw_ebs ebs vssa 1f
Cw_endc endc vssa 3f
.ends bg_startup
