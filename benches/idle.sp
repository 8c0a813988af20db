* idle: supply power at 0.9 V with no load, switcher running
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv=0.9 tw0=3.5u tw1=4.5u
.csparam ten=ten
.csparam lv=lv
.csparam tw0=tw0
.csparam tw1=tw1
* the bias input's 10 uA comes from the bench's own rail and is not counted
VENV env_s 0 {lv}
.tran 0.25n 4.5u 0 1n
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
rusage tranpoints traniter trancuts trantime
.endc
.end
