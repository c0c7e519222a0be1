* bg_trimref: reference current of the trim DAC (IHP SG13G2). Hand-written.
* The OTA's g_m follows dV_BE/R2, so with I_D = V_REF/R_D, R_D of the same 2 um rhigh as R2, the
* trim voltage I_D/g_m = V_REF*n*(R2/R_D)/ln8 moves only with the pair's slope n, and Ms takes
* that drift out. The amplifier (M1, M2) forces x, the top of R_D, to vref through Mr; Mo, the
* same gate for gate and cascode for cascode, sources the same current into the DAC's diodes.
* vref carries one gate. The bias, the tail and both cascodes hang on vbp, so nothing conducts
* until the core runs.
.subckt bg_trimref vdda vssa vbp vref idac
* bias: 0.5/48 um copy of the mirror's 6/12 um unit, ~12 nA at tt, into the NMOS diode
XMb1 nb vbp vdda vdda sg13_hv_pmos w=0.5u l=48u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2 nb nb vssa vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail: two units of the diode, ~24 nA
XMt1 tail nb vssa vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2 tail nb vssa vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Ms: one more unit takes ~12 nA (PTAT, a tenth of I_D) from idac. The pair's slope n rises
* about 2.5 % from -20 to 85 C, and so would the reach; this tilt cancels it.
XMs idac nb vssa vssa sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair: 0.5/40 um, in moderate inversion for a low g_m per nA: 0.5 pF of Miller cap does
* where a 2/4 um pair needs 2 pF, so x slews faster at power-up
XM1 da x tail vssa sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 g vref tail vssa sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* load: 2/12 um, for its share of the offset (about 4 mV, 0.4 % of I_D)
XMl1 da da vdda vdda sg13_hv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2 g da vdda vdda sg13_hv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pass and output: two 2/16 um units each, 1:1, 0.13 uA at tt (0.12 uA into idac after Ms).
* Keep their W/L small: with g near vssa (as in gmin stepping) a wide pair dumps tens of uA into
* the DAC's diodes, and the operating point of the whole part no longer converges.
XMr1 sr g vdda vdda sg13_hv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2 sr g vdda vdda sg13_hv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo1 so g vdda vdda sg13_hv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo2 so g vdda vdda sg13_hv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascodes on vbp: equal drain voltages for Mr and Mo (x at V_REF, idac at a diode's V_GS), and
* with the core off (vbp at vdda) they cut I_D, so the DAC cannot pull the OTA's output down
XMcr x vbp sr vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMco idac vbp so vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Miller cap, ~0.5 pF: splits the poles at g and x (R_D's ~2.5 pF); 62 deg or more at every corner
XCm g x cap_cmim w=18u l=18u
* R_D: 55 rhigh units of 2 x 200 um in series, ~7.8 MOhm (0.13 uA) at tt
XRD_0 x rd_1 vssa rhigh w=2u l=200u
XRD_1 rd_1 rd_2 vssa rhigh w=2u l=200u
XRD_2 rd_2 rd_3 vssa rhigh w=2u l=200u
XRD_3 rd_3 rd_4 vssa rhigh w=2u l=200u
XRD_4 rd_4 rd_5 vssa rhigh w=2u l=200u
XRD_5 rd_5 rd_6 vssa rhigh w=2u l=200u
XRD_6 rd_6 rd_7 vssa rhigh w=2u l=200u
XRD_7 rd_7 rd_8 vssa rhigh w=2u l=200u
XRD_8 rd_8 rd_9 vssa rhigh w=2u l=200u
XRD_9 rd_9 rd_10 vssa rhigh w=2u l=200u
XRD_10 rd_10 rd_11 vssa rhigh w=2u l=200u
XRD_11 rd_11 rd_12 vssa rhigh w=2u l=200u
XRD_12 rd_12 rd_13 vssa rhigh w=2u l=200u
XRD_13 rd_13 rd_14 vssa rhigh w=2u l=200u
XRD_14 rd_14 rd_15 vssa rhigh w=2u l=200u
XRD_15 rd_15 rd_16 vssa rhigh w=2u l=200u
XRD_16 rd_16 rd_17 vssa rhigh w=2u l=200u
XRD_17 rd_17 rd_18 vssa rhigh w=2u l=200u
XRD_18 rd_18 rd_19 vssa rhigh w=2u l=200u
XRD_19 rd_19 rd_20 vssa rhigh w=2u l=200u
XRD_20 rd_20 rd_21 vssa rhigh w=2u l=200u
XRD_21 rd_21 rd_22 vssa rhigh w=2u l=200u
XRD_22 rd_22 rd_23 vssa rhigh w=2u l=200u
XRD_23 rd_23 rd_24 vssa rhigh w=2u l=200u
XRD_24 rd_24 rd_25 vssa rhigh w=2u l=200u
XRD_25 rd_25 rd_26 vssa rhigh w=2u l=200u
XRD_26 rd_26 rd_27 vssa rhigh w=2u l=200u
XRD_27 rd_27 rd_28 vssa rhigh w=2u l=200u
XRD_28 rd_28 rd_29 vssa rhigh w=2u l=200u
XRD_29 rd_29 rd_30 vssa rhigh w=2u l=200u
XRD_30 rd_30 rd_31 vssa rhigh w=2u l=200u
XRD_31 rd_31 rd_32 vssa rhigh w=2u l=200u
XRD_32 rd_32 rd_33 vssa rhigh w=2u l=200u
XRD_33 rd_33 rd_34 vssa rhigh w=2u l=200u
XRD_34 rd_34 rd_35 vssa rhigh w=2u l=200u
XRD_35 rd_35 rd_36 vssa rhigh w=2u l=200u
XRD_36 rd_36 rd_37 vssa rhigh w=2u l=200u
XRD_37 rd_37 rd_38 vssa rhigh w=2u l=200u
XRD_38 rd_38 rd_39 vssa rhigh w=2u l=200u
XRD_39 rd_39 rd_40 vssa rhigh w=2u l=200u
XRD_40 rd_40 rd_41 vssa rhigh w=2u l=200u
XRD_41 rd_41 rd_42 vssa rhigh w=2u l=200u
XRD_42 rd_42 rd_43 vssa rhigh w=2u l=200u
XRD_43 rd_43 rd_44 vssa rhigh w=2u l=200u
XRD_44 rd_44 rd_45 vssa rhigh w=2u l=200u
XRD_45 rd_45 rd_46 vssa rhigh w=2u l=200u
XRD_46 rd_46 rd_47 vssa rhigh w=2u l=200u
XRD_47 rd_47 rd_48 vssa rhigh w=2u l=200u
XRD_48 rd_48 rd_49 vssa rhigh w=2u l=200u
XRD_49 rd_49 rd_50 vssa rhigh w=2u l=200u
XRD_50 rd_50 rd_51 vssa rhigh w=2u l=200u
XRD_51 rd_51 rd_52 vssa rhigh w=2u l=200u
XRD_52 rd_52 rd_53 vssa rhigh w=2u l=200u
XRD_53 rd_53 rd_54 vssa rhigh w=2u l=200u
XRD_54 rd_54 vssa vssa rhigh w=2u l=200u
* R_D dummies at the array's ends, shorted to vssa
XRDD_0 vssa vssa vssa rhigh w=2u l=200u
XRDD_1 vssa vssa vssa rhigh w=2u l=200u
* estimated wire loads
Cw_x x vssa 20f
Cw_g g vssa 5f
Cw_da da vssa 3f
Cw_sr sr vssa 2f
Cw_so so vssa 2f
Cw_tail tail vssa 3f
Cw_nb nb vssa 3f
.ends bg_trimref
