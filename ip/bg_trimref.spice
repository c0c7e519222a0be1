* bg_trimref: reference current of the trim DAC (IHP SG13G2). Hand-written.
* Stand-in until the flat trim law is built: a PMOS copy of vbp, so idac is PTAT like the
* core's branch current (about 0.125 uA at tt into the DAC's 64 unit diodes).
.subckt bg_trimref vdda vssa vbp vref idac
XMdref idac vbp vdda vdda sg13_hv_pmos w=1.5u l=12u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends bg_trimref
