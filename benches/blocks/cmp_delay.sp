* kv_cmp bench (R4): delay across the VC window at the corner given (run at ss_cold and ff_cold)
* VC at 0.15, 0.6 and 1.05 V (cmp_delay_worst_ns), and at -0.05 V and 0.73 VDDA, 0.1 V beyond the
* integrator's clamps at 60 uA over the corners (cmp_delay_edge_worst_ns, the window's margin; the
* high clamp is a fixed fraction of VDDA, at most 1.148 V at 1.71 V and 1.236 V at 1.89 V). At the
* edges RAMP swings 0.1 V either side of VC at the same slope: both inputs stay near the edge value.
* RAMP from VC - 0.35 V to VC + 0.336 V at 7.05 mV/ns (the ramp's slope), reaching the top at 98 ns,
* and back in 2 ns, both through 50 ohm. delay_fall: RAMP crossing VC upward to PWM falling (half supply);
* delay_rise: RAMP crossing VC downward (reset) to PWM rising. Load: kv_drv's PWM input (switcher off).
* kv_bias stand-in: 10 uA sunk from each IB pin. Starts from zero (uic: kv_drv's logic chains make the
* operating point need gmin stepping); the first 100 ns settle, the second period is measured.
.param vcl=0.6 sw=0.35
.param ta={98n - 1.96*sw/7.05e6}
.param vhi={0.73*vdd}
.csparam vhi=vhi
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Iib ib 0 10u
Iibz ibz 0 10u
Ven ens 0 {vdd}
Ren ens en 50
Vvc vcs 0 {vcl}
Rvc vcs vc 50
Vr rs 0 PWL(0 {vcl-sw} {ta} {vcl-sw} 98n {vcl+0.96*sw} 100n {vcl-sw} {100n+ta} {vcl-sw} 198n {vcl+0.96*sw} 200n {vcl-sw} {200n+ta} {vcl-sw} 298n {vcl+0.96*sw} 300n {vcl-sw})
Rr rs ramp 50
X1 vdda 0 vc ramp pwm en ib kv_cmp
X2 vddp 0 vdda 0 pwm 0 0 vsw zc ibz kv_drv
Rsw vsw 0 1k
.save v(vdda) v(vc) v(ramp) v(pwm) i(vdda)
.tran 20p 300n uic
.control
set num_threads=1
let worst = 0
let edge = 0
foreach v -0.05 0.15 0.6 1.05 $&vhi
  alterparam vcl = $v
  if $v > 0.1
    if $v < 1.2
      alterparam sw = 0.35
    else
      alterparam sw = 0.1
    end
  else
    alterparam sw = 0.1
  end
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
  let dmax = dfall
  if drise > dmax
    let dmax = drise
  end
  let inner = 0
  if $v > 0.1
    if $v < 1.2
      let inner = 1
    end
  end
  if inner > 0
    if dmax > worst
      let worst = dmax
    end
  end
  if dmax > edge
    let edge = dmax
  end
end
echo "cmp_delay_worst_ns = $&worst"
echo "cmp_delay_edge_worst_ns = $&edge"
.endc
.end
