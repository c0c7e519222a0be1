* held_code: the controls of bg_analog held as after reset, for the small-signal benches.
* trim = 100000 (the logic's reset code), cal = pre = cmpclk = done = flag = 0, each through 1 kOhm from
* a VDDD-level source, as the logic's outputs would drive them.
.subckt held_code vddd t5 t4 t3 t2 t1 t0 cal pre clk done flag
rhi vddd t5 1k
rlo4 t4 0 1k
rlo3 t3 0 1k
rlo2 t2 0 1k
rlo1 t1 0 1k
rlo0 t0 0 1k
rloc cal 0 1k
rlop pre 0 1k
rlok clk 0 1k
rlod done 0 1k
rlof flag 0 1k
.ends held_code
