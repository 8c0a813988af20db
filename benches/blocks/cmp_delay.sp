* kv_cmp bench (R4): delay across the VC window at the corner given (run at ss_cold and ff_cold)
* VC at 0.15, 0.6 and 1.05 V; RAMP from VC - 0.35 V to VC + 0.336 V in 98 ns (7 mV/ns, the ramp's slope)
* and back in 2 ns, both through 50 ohm. delay_fall: RAMP crossing VC upward to PWM falling (half supply);
* delay_rise: RAMP crossing VC downward (reset) to PWM rising. Load: kv_drv's PWM input (switcher off).
* kv_bias stand-in: 10 uA sunk from each IB pin. Starts from zero (uic: kv_drv's logic chains make the
* operating point need gmin stepping); the first 100 ns settle, the second period is measured.
.param vcl=0.6
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Iib ib 0 10u
Iibz ibz 0 10u
Ven ens 0 {vdd}
Ren ens en 50
Vvc vcs 0 {vcl}
Rvc vcs vc 50
Vr rs 0 PWL(0 {vcl-0.35} 98n {vcl+0.336} 100n {vcl-0.35} 198n {vcl+0.336} 200n {vcl-0.35} 298n {vcl+0.336} 300n {vcl-0.35})
Rr rs ramp 50
X1 vdda 0 vc ramp pwm en ib kv_cmp
X2 vddp 0 vdda 0 pwm 0 0 vsw zc ibz kv_drv
Rsw vsw 0 1k
.save v(vdda) v(vc) v(ramp) v(pwm) i(vdda)
.tran 20p 300n uic
.control
set num_threads=1
let worst = 0
foreach v 0.15 0.6 1.05
  alterparam vcl = $v
  reset
  run
  let vh = v(vdda)[10]/2
  meas tran tx when v(ramp)=v(vc) rise=2
  meas tran tp when v(pwm)=$&vh fall=1 td=$&tx
  meas tran tx2 when v(ramp)=v(vc) fall=2
  meas tran tp2 when v(pwm)=$&vh rise=1 td=$&tx2
  meas tran idd avg i(vdda) from=100n to=300n
  let dfall = (tp - tx)*1e9
  let drise = (tp2 - tx2)*1e9
  let icmp = -idd*1e3
  echo "vc = $v delay_fall_ns = $&dfall delay_rise_ns = $&drise i_vdda_ma = $&icmp"
  if dfall > worst
    let worst = dfall
  end
  if drise > worst
    let worst = drise
  end
end
echo "cmp_delay_worst_ns = $&worst"
.endc
.end
