* ripple: switching ripple at VPA, envelope 0.9 V DC into 20 ohm, whole loop, switcher running
* From power-down; ripple_mvpp is VPA's peak to peak over 10 switching periods once settled
* (tw0..tw1), scripts/post.tcl ripple.
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv=0.9 tw0=4.5u tw1=5.5u rl=20
.csparam rl=rl
.csparam ten=ten
.csparam lv=lv
.csparam tw0=tw0
.csparam tw1=tw1
VENV env_s 0 {lv}
RL VPA 0 {rl}
.tran 0.25n 5.5u 0 1n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
run
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv=$&lv tw0=$&tw0 tw1=$&tw1 rl=$&rl"
.endc
.end
