* eff: efficiency at 1.4 V DC into 20 ohm, whole loop: load power over the power drawn at the
* macro's VDDA and VDDP pins (each pin-to-pin voltage times its current), averaged over 10
* switching periods once settled (tw0..tw1), 5 us simulated (design-review R12). The 10 uA bias
* input comes from the bench's own rail and is not counted. scripts/post.tcl eff.
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.1u toff=1 lv=1.4 tw0=4u tw1=5u rl=20
.csparam ten=ten
.csparam lv=lv
.csparam tw0=tw0
.csparam tw1=tw1
VENV env_s 0 {lv}
RL VPA 0 {rl}
.tran 0.5n 5u 0 2n
.control
set num_threads=1
save v(vpa) v(vdda) v(vssa) v(vddp) v(vssp) i(vsa) i(vsp)
run
let pa = (v(vdda) - v(vssa)) * (-i(vsa))
let pp = (v(vddp) - v(vssp)) * (-i(vsp))
let pl = v(vpa) * v(vpa) / 20
set wr_singlescale
set wr_vecnames
wrdata eff.txt v(vpa) pa pp pl
echo "kvsched ten=$&ten lv=$&lv tw0=$&tw0 tw1=$&tw1"
.endc
.end
