* bg_comparator: clocked comparator of the calibration loop (IHP SG13G2).
* PMOS-input StrongARM latch on VDDA (hv devices), NAND SR latch on VDDA, output inverter on
* VDDD with hv gates: q = 1 when inp > inn at clk's rising edge, held until the next one.
* clk low: tail off, latch nodes pulled to vssa; no path from vdda, leakage only.
* Input common mode 0.4..0.9 V: PMOS pair (hv NMOS V_TN ~0.66 V at slow_cold leaves no room).
* Slow on purpose: ~0.4 uA tail, decision 45..130 ns after the edge, so the kick on a
* high-impedance input has time to decay before the latch regenerates.
* Runs (scratch block benches, not kept; ngspice 45; tt, slow_cold, fast_hot; inp behind 50 kOhm with 100 fF, inn on a 2 pF
* cap_cmim): +-1 mV decided right at common mode 0.45 and 0.8 V with clk edges of 1 and 20 ns
* and with clk from bg_levelshift; offset with those loads -0.05..-0.6 mV, 0..+0.1 mV with ideal
* sources; 30 mismatch samples (tt, 0.6 V): sigma 6.5 mV.
.subckt bg_comparator vdda vddd vssa inp inn clk q
* clock buffer on VDDA, three inverters: ckb falls in ~1 ns whether clk's edge takes 1 or 20 ns,
* so reset switches and tail never conduct together for long; ckb drives 4 reset gates, MEQ, MT
XMC1P ck1 clk vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1N ck1 clk vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2P ck2 ck1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2N ck2 ck1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC3P ckb ck2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3N ckb ck2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail switch, long and narrow: ~0.4 uA at every corner, so the p nodes ramp slowly
* and the decision comes tens of ns after the clock edge, when the kick on inp has decayed
XMT tail ckb vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* input pair: W*L = 1 um2, sigma(V_T) 4.5 mV a device (4.5 mV*um), 6.4 mV for the pair;
* no larger: the channel charge (kickback) grows with W*L; at 2 um2 (and a 0.65 uA tail)
* -1 mV was read as 1 at fast_hot, 0.45 V; bulk at vdda (shared n-well)
XM1 d1 inp tail vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 d2 inn tail vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascodes, gate at vssa: the pair's drains sit near |V_TP| while p1/p2 ramp and regenerate,
* so the p-node swing does not reach the inputs through C_GD
XMC1 p1 vssa d1 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 p2 vssa d2 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled PMOS (sources at p1/p2) and NMOS: the regenerative latch; short L for speed,
* their offset is divided by the pair's gain in the integration phase
XM3 x1 x2 p1 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 x2 x1 p2 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 x1 x2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 x2 x1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset (ckb high): p1, p2, x1, x2 to vssa; d1 shorted to d2 (MEQ) so no
* difference is left from the last decision, while their common level stays near |V_TP| of
* the cascodes: grounding d1/d2 made them jump ~0.95 V at each decision (kick on inp)
XMEQ d1 ckb d2 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reset switches: 0.5 um, nodes at vssa within a few ns of clk falling
XMR1 p1 ckb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 p2 ckb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 x1 ckb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 x2 ckb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x buffers: in reset both see the same inverter in the same state (input low, output high),
* so the SR latch's state does not load x1 and x2 differently (no memory of the last decision)
XB1P x1b x1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1N x1b x1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2P x2b x2 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2N x2b x2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND SR latch: x2b low (inp > inn) sets qs, x1b low resets it; both high in reset: hold
XS1P1 qs x2b vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P2 qs qbs vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1N1 qs x2b s1 vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1N2 s1 qbs vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P1 qbs x1b vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2P2 qbs qs vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2N1 qbs x1b s2 vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2N2 s2 qs vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output inverter on VDDD, hv gates: qbs swings to vdda > vddd, which only turns its PMOS
* further off, so no static current
XMOP q qbs vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON q qbs vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dummy inverter on qs: same load on both latch outputs
XMDP qd qs vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN qd qs vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire load
Cck1 ck1 vssa 1f
Cck2 ck2 vssa 1f
Cckb ckb vssa 3f
Ctail tail vssa 2f
Cd1 d1 vssa 1f
Cd2 d2 vssa 1f
Cp1 p1 vssa 1f
Cp2 p2 vssa 1f
Cx1 x1 vssa 2f
Cx2 x2 vssa 2f
Cx1b x1b vssa 1f
Cx2b x2b vssa 1f
Cs1 s1 vssa 0.5f
Cs2 s2 vssa 0.5f
Cqs qs vssa 2f
Cqbs qbs vssa 2f
Cqd qd vssa 1f
.ends bg_comparator
