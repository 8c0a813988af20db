* levels: untrimmed DC tracking error and the switcher's share at 0.3, 0.9 and 1.4 V into 20 ohm
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv1=0.3 lv2=0.9 lv3=1.4 rl=20 tl1=4u tl2=6u tl3=8u tw=1u
.csparam ten=ten
.csparam lv1=lv1
.csparam lv2=lv2
.csparam lv3=lv3
.csparam rl=rl
.csparam tl1=tl1
.csparam tl2=tl2
.csparam tl3=tl3
.csparam tw=tw
* each level is read over its last tw, against the envelope's open-circuit voltage
VENV env_s 0 PWL(0 {lv1} {tl1} {lv1} {tl1+1n} {lv2} {tl2} {lv2} {tl2+1n} {lv3})
RL VPA 0 {rl}
.tran 0.25n 8u 0 1n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
run
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv1=$&lv1 lv2=$&lv2 lv3=$&lv3 rl=$&rl tl1=$&tl1 tl2=$&tl2 tl3=$&tl3 tw=$&tw"
rusage tranpoints traniter trancuts trantime
.endc
.end
