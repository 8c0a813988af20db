* eff: efficiency at 1.4 V DC into 20 ohm, whole loop: load power over the power drawn at the
* macro's VDDA and VDDP pins (each pin-to-pin voltage times its current), averaged over 10
* switching periods once settled (tw0..tw1), 5 us simulated (design-review R12). The 10 uA bias
* input comes from the bench's own rail and is not counted. scripts/post.tcl eff.
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.1u toff=1 lv=1.4 tw0=4u tw1=5u rl=20
.csparam rl=rl
.csparam ten=ten
.csparam lv=lv
.csparam tw0=tw0
.csparam tw1=tw1
VENV env_s 0 {lv}
RL VPA 0 {rl}
.tran 0.5n 5u 0 2n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) v(vdda) v(vssa) v(vddp) v(vssp) i(vsa) i(vsp) i(lga) i(lgp)
run
let pa = -(v(vdda) * i(vsa) + v(vssa) * i(lga))
let pp = -(v(vddp) * i(vsp) + v(vssp) * i(lgp))
let pl = v(vpa) * v(vpa) / rl
set wr_singlescale
set wr_vecnames
wrdata eff.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) pa pp pl
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv=$&lv tw0=$&tw0 tw1=$&tw1 rl=$&rl"
.endc
.end
