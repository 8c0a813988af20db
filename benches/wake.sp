* wake: EN to VPA within 20 mV of 0.9 V into 20 ohm, whole loop from power-down
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv=0.9 rl=20
.csparam ten=ten
.csparam lv=lv
.csparam rl=rl
VENV env_s 0 {lv}
RL VPA 0 {rl}
.tran 0.25n 3.6u 0 1n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv=$&lv rl=$&rl"
rusage tranpoints traniter trancuts trantime
.endc
.end
