* pd: power-down from a running loop at 0.9 V into 20 ohm, then the supply current
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=3.6u tdown=toff tmaxoff=2u lv=0.9 rl=20 tw0=6u tw1=7u
.csparam ten=ten
.csparam tdown=tdown
.csparam tmaxoff=tmaxoff
.csparam lv=lv
.csparam rl=rl
.csparam tw0=tw0
.csparam tw1=tw1
* the clock keeps running; the bias input's 10 uA comes from the bench's own rail
VENV env_s 0 {lv}
RL VPA 0 {rl}
.tran 0.25n 7u 0 1n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) i(vsa) i(vsp)
run
let ia = -i(vsa)
let ip = -i(vsp)
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) ia ip
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten tdown=$&tdown tmaxoff=$&tmaxoff lv=$&lv rl=$&rl tw0=$&tw0 tw1=$&tw1"
rusage tranpoints traniter trancuts trantime
.endc
.end
