* idle: supply power at 0.9 V with no load, switcher running: the power drawn at the macro's VDDA
* and VDDP pins averaged over 10 switching periods once settled (tw0..tw1). The 10 uA bias input
* comes from the bench's own rail and is not counted. scripts/post.tcl idle.
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv=0.9 tw0=4.5u tw1=5.5u
.csparam ten=ten
.csparam lv=lv
.csparam tw0=tw0
.csparam tw1=tw1
VENV env_s 0 {lv}
.tran 0.5n 5.5u 0 2n
.control
set num_threads=1
save v(vpa) v(vdda) v(vssa) v(vddp) v(vssp) i(vsa) i(vsp)
run
let pa = (v(vdda) - v(vssa)) * (-i(vsa))
let pp = (v(vddp) - v(vssp)) * (-i(vsp))
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(vpa) pa pp
echo "kvsched ten=$&ten lv=$&lv tw0=$&tw0 tw1=$&tw1"
.endc
.end
