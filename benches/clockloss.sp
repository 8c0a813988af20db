* clockloss: CLK held for 2 us while the loop runs at 0.9 V into 20 ohm, then released
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv=0.9 rl=20
.csparam ten=ten
.csparam lv=lv
.csparam rl=rl

* HOLD
* ckhi=1 holds CLK high from the middle of a high phase, ckhi=0 low from the middle of a low
* phase, so the held level joins the clock's own with no step at either end.
.param ckhi=1 tloss=3.5u thold=2u
.param ckhold={ckhi*vdd} ckstop={tloss+ckhi*tck/2} ckback={ckstop+thold}
.csparam ckhi=ckhi
.csparam ckstop=ckstop
.csparam ckback=ckback

VENV env_s 0 {lv}
RL VPA 0 {rl}
.tran 0.25n 8u 0 1n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(clk) v(xdut.lost) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(xdut.ls_on) v(ready) v(xdut.xdrv.damp)
run
set wr_singlescale
set wr_vecnames
wrdata clockloss.txt v(vpa) v(vsw) i(vil) v(clk) v(xdut.lost) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(xdut.ls_on) v(ready) v(xdut.xdrv.damp)
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv=$&lv rl=$&rl ckhi=$&ckhi ckstop=$&ckstop ckback=$&ckback"
rusage tranpoints traniter trancuts trantime
.endc
.end
