* levels: untrimmed DC tracking error and the switcher's share at 0.3, 0.9 and 1.4 V into 20 ohm
* Whole loop from power-down: EN rises at ten, the sequencer wakes the loop with the envelope at
* 0.3 V; the envelope then steps to 0.9 and 1.4 V. Each level is measured over its last tw
* (10 switching periods), averaged: err_mv is the worst |mean(VPA) - level|, against the
* envelope's open-circuit level; sw_share_pct the least mean inductor current over mean load
* current. Figures by scripts/post.tcl levels.
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 tl1=4u tl2=6.5u tl3=9.5u tw=1u lv1=0.3 lv2=0.9 lv3=1.4 rl=20
.csparam ten=ten
.csparam tl1=tl1
.csparam tl2=tl2
.csparam tl3=tl3
.csparam tw=tw
.csparam lv1=lv1
.csparam lv2=lv2
.csparam lv3=lv3
.csparam rl=rl
VENV env_s 0 PWL(0 {lv1} {tl1} {lv1} {tl1+1n} {lv2} {tl2} {lv2} {tl2+1n} {lv3})
RL VPA 0 {rl}
.tran 0.5n 9.5u 0 2n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
run
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten tl1=$&tl1 tl2=$&tl2 tl3=$&tl3 tw=$&tw lv1=$&lv1 lv2=$&lv2 lv3=$&lv3 rl=$&rl"
.endc
.end
