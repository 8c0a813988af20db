* pd: power-down supply current, entered from a running loop (the second review's case 1)
* EN rises at ten and the loop wakes at 0.9 V into 20 ohm; EN falls at tdown with the switcher
* running. The sequencer must turn off the switcher, then the linear amplifier, then the bias, all
* within tmaxoff of EN's fall (pd_order_ok), with VSW kept inside the rails through the drain
* (vsw_min_v, vsw_max_v; design-review R7). Then the current drawn at VDDA and VDDP is averaged
* over tw0..tw1 with the clock still running (ipd_ua). The 10 uA bias input comes from a
* bench-only rail, which is not counted (design-review R9). scripts/post.tcl pd.
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=4u tdown=toff tmaxoff=2u tw0=7u tw1=8u rl=20 lv=0.9
.csparam rl=rl
.csparam lv=lv
.csparam ten=ten
.csparam tdown=tdown
.csparam tmaxoff=tmaxoff
.csparam tw0=tw0
.csparam tw1=tw1
VENV env_s 0 {lv}
RL VPA 0 {rl}
.tran 0.5n 8u 0 2n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) i(vsa) i(vsp)
run
let ia = -i(vsa)
let ip = -i(vsp)
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) ia ip
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten tdown=$&tdown tmaxoff=$&tmaxoff tw0=$&tw0 tw1=$&tw1 rl=$&rl lv=$&lv"
.endc
.end
