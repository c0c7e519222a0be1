* follower: the preset follower of vr pulling out back from either rail through SP
.include $ROOT/ip/bg_analog.spice
.option method=gear
.param vdd=1.8 vddd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc vn vn vdda bg_analog_open
rlod done 0 1k
rlof flag 0 1k
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
* valid and the end-code bit held at 0 (benches/nodeset_xana.inc gives the reason)
rhold_valid xana.xlsv.n1 vdda 1k
rhold_endc xana.xlse.n1 vdda 1k
xcl vref 0 cap_cmim w=36.5u l=36.5u

* controls at VDDD levels through 1 kOhm, as the logic drives them
vs5 s5 0 pwl 0 {vddd} 5u {vddd} 5.001u 0 10u 0 10.001u {vddd}
vs4 s4 0 pwl 0 0 11u 0 11.001u {vddd} 16u {vddd} 16.001u 0
vcal scal 0 pwl 0 0 4u 0 4.001u {vddd}
vpre spre 0 pwl 0 0 10u 0 10.001u {vddd} 11u {vddd} 11.001u 0 16u 0 16.001u {vddd}
r5 s5 t5 1k
r4 s4 t4 1k
r3 s4 t3 1k
r2 s4 t2 1k
r1 s4 t1 1k
r0 s4 t0 1k
rcal scal cal 1k
rpre spre pre 1k
rclk clk 0 1k

.nodeset v(vn)=0.77 v(xana.vg)=0.88 v(xana.v1)=0.61 v(xana.v2)=0.61 v(vref)=1.08 v(xana.xcore.e3)=0.646 v(xana.xcore.b3)=0.608
.nodeset v(xana.out)=0.77 v(xana.d1)=0.76 v(xana.xota.tail)=1.4 v(xana.xsu.su)=0 v(xana.idac)=0.48

.control
save xana.out xana.vr xana.xsw.vf xana.xsw.ftail xana.xsw.ft
save @n.xana.xsw.xmft1.nsg13_hv_pmos[ids] @n.xana.xsw.xmft2.nsg13_hv_pmos[ids]
tran 10n 17u 0 20n
let vfr = abs(v(xana.xsw.vf) - v(xana.vr))*1e6
let head = v(xana.xsw.ft) - v(xana.xsw.ftail)
let itail = (abs(@n.xana.xsw.xmft1.nsg13_hv_pmos[ids]) + abs(@n.xana.xsw.xmft2.nsg13_hv_pmos[ids]))*1e6
set tags = ( first second )
foreach k 1 2
  if $k eq 1
    let tpre = 10u
  else
    let tpre = 16u
  end
  let tend = tpre + 1u
  let win = (time ge (tend - 100n)) and (time le tend)
  let outend = mean(v(xana.out)*win)/mean(win)
  let off = (abs(v(xana.out) - outend) gt 1m) and (time ge tpre) and (time le tend)
  let tset = (maximum(time*off) - tpre)*1e9
  let verr = mean(vfr*win)/mean(win)
  let hd = mean(head*win)/mean(win)
  let it = mean(itail*win)/mean(win)
  echo "out_settle_$tags[$k]_ns = $&tset"
  echo "vf_vr_$tags[$k]_uv = $&verr"
  echo "tail_vsd_$tags[$k]_v = $&hd"
  echo "tail_$tags[$k]_ua = $&it"
  set ts$k = "$&tset"
  set ve$k = "$&verr"
  set hd$k = "$&hd"
end
let f = $ts1
echo "out_settle_ns = $&f"
let f = $ts2
echo "out_settle_ns = $&f"
let f = $ve1
echo "vf_vr_uv = $&f"
let f = $ve2
echo "vf_vr_uv = $&f"
let f = $hd1
echo "tail_vsd_v = $&f"
let f = $hd2
echo "tail_vsd_v = $&f"
.endc
.end
