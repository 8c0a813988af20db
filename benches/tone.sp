* tone: gain from the envelope to VPA for a 5 MHz, 100 mV pp tone around 0.9 V into 20 ohm,
* switcher running. From power-down; the tone starts at tstart, once the loop has settled, and the
* gain is taken by a Fourier sum over 5 whole cycles from t0 (scripts/post.tcl tone), against
* the envelope's open-circuit voltage.
.include $ROOT/spice/kv_top.spice
.include $ROOT/benches/env.inc
.param ten=0.2u toff=1 lv=0.9 tstart=4u t0=4.4u f=5e6 cycles=5 rl=20
.csparam tstart=tstart
.csparam rl=rl
.csparam ten=ten
.csparam lv=lv
.csparam t0=t0
.csparam f=f
.csparam cycles=cycles
VENV env_s 0 SIN({lv} 0.05 {f} {tstart} 0 0)
RL VPA 0 {rl}
.tran 0.25n 5.5u 0 1n
.control
set num_threads=1
save v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) v(env_s)
run
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(vpa) v(vsw) i(vil) v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready) v(env_s)
echo "kvsched vdd=$&vdd tck=$&tck ten=$&ten lv=$&lv t0=$&t0 f=$&f cycles=$&cycles tstart=$&tstart rl=$&rl"
.endc
.end
