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
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) v(vdda) v(vssa) v(vddp) v(vssp) i(vsa) i(vsp) i(lga) i(lgp)
run
let pa = -(v(vdda) * i(vsa) + v(vssa) * i(lga))
let pp = -(v(vddp) * i(vsp) + v(vssp) * i(lgp))
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) pa pp
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv=$&lv tw0=$&tw0 tw1=$&tw1"
.endc
.end
