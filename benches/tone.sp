* tone: gain of a 5 MHz, 100 mV pp tone around 0.9 V into 20 ohm, switcher running
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv=0.9 rl=20 tstart=3.2u t0=3.6u f=5e6 cycles=5
.csparam ten=ten
.csparam lv=lv
.csparam rl=rl
.csparam t0=t0
.csparam f=f
.csparam cycles=cycles
* the gain is read against the envelope's open-circuit voltage
VENV env_s 0 SIN({lv} 0.05 {f} {tstart} 0 0)
RL VPA 0 {rl}
.tran 0.25n 4.6u 0 1n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) v(env_s)
run
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) v(env_s)
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv=$&lv rl=$&rl t0=$&t0 f=$&f cycles=$&cycles"
rusage tranpoints traniter trancuts trantime
.endc
.end
