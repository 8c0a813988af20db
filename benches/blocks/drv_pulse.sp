* kv_drv bench (design-review R6): short PWM low pulses near full duty, dropped or passed whole
* kv_drv at 70 mA into the off-core inductor (4.7 uH, 11.8 kohm across, 0.2 ohm) and a VPA held
* at VDD - 70 mV by a bench source through 0.2 ohm, so the current stays near 70 mA at full duty.
* PWM is high with one low pulse each period (100 ns), widths 0.4 to 7 ns at half supply with
* 0.2 ns edges, through 50 ohm. For each pulse the bench prints VSW's time below half supply
* (low_ns, 0 = dropped), its time below -0.3 V (diode_ns, the low side's body diode) and the low
* side gate's peak (lsg_max_v). A pulse is clean when it is dropped (low_ns = 0) or the low side
* turns fully on (lsg_max_v above 0.8 VDD). pulse_duty_max_passed is the duty of the shortest pulse
* that passes (1 when none does): duties between it and 1 are not produced, 1 is a clean 100%.
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Vssp vssp 0 0
Iib ib 0 10u
Vswen swens 0 {vdd}
Rswen swens sw_en 50
Vlson lsons 0 0
Rlson lsons ls_on 50
.param t1=50n w1=0.4n w2=0.6n w3=0.8n w4=1.1n w5=1.5n w6=2.0n w7=2.5n w8=3.0n w9=3.5n w10=4.5n w11=5.5n w12=7.0n
Vpwm pwms 0 PWL(0 {vdd}
+ {t1-0.1n} {vdd} {t1+0.1n} 0 {t1+w1-0.1n} 0 {t1+w1+0.1n} {vdd}
+ {t1+100n-0.1n} {vdd} {t1+100n+0.1n} 0 {t1+100n+w2-0.1n} 0 {t1+100n+w2+0.1n} {vdd}
+ {t1+200n-0.1n} {vdd} {t1+200n+0.1n} 0 {t1+200n+w3-0.1n} 0 {t1+200n+w3+0.1n} {vdd}
+ {t1+300n-0.1n} {vdd} {t1+300n+0.1n} 0 {t1+300n+w4-0.1n} 0 {t1+300n+w4+0.1n} {vdd}
+ {t1+400n-0.1n} {vdd} {t1+400n+0.1n} 0 {t1+400n+w5-0.1n} 0 {t1+400n+w5+0.1n} {vdd}
+ {t1+500n-0.1n} {vdd} {t1+500n+0.1n} 0 {t1+500n+w6-0.1n} 0 {t1+500n+w6+0.1n} {vdd}
+ {t1+600n-0.1n} {vdd} {t1+600n+0.1n} 0 {t1+600n+w7-0.1n} 0 {t1+600n+w7+0.1n} {vdd}
+ {t1+700n-0.1n} {vdd} {t1+700n+0.1n} 0 {t1+700n+w8-0.1n} 0 {t1+700n+w8+0.1n} {vdd}
+ {t1+800n-0.1n} {vdd} {t1+800n+0.1n} 0 {t1+800n+w9-0.1n} 0 {t1+800n+w9+0.1n} {vdd}
+ {t1+900n-0.1n} {vdd} {t1+900n+0.1n} 0 {t1+900n+w10-0.1n} 0 {t1+900n+w10+0.1n} {vdd}
+ {t1+1000n-0.1n} {vdd} {t1+1000n+0.1n} 0 {t1+1000n+w11-0.1n} 0 {t1+1000n+w11+0.1n} {vdd}
+ {t1+1100n-0.1n} {vdd} {t1+1100n+0.1n} 0 {t1+1100n+w12-0.1n} 0 {t1+1100n+w12+0.1n} {vdd})
Rpwm pwms pwm 50
X1 vddp vssp vdda 0 pwm sw_en ls_on vsw zc ib kv_drv
Lind vsw na 4.7u ic=0.07
Rpar vsw na 11.8k
Rser na nb 0.2
Vim nb vpa 0
Rsrc vpa vpas 0.2
Vpa vpas 0 {vdd - 0.07}
.save v(vdda) v(vsw) v(x1.lsg) v(x1.hsg) v(pwm) i(vim)
.tran 10p 1200n uic
.control
set num_threads=1
run
let vh = v(vdda)[10]/2
let lowv = v(vsw) lt vh
let dio = v(vsw) lt -0.3
let worst = 0
let k = 0
let dmax = 1
foreach w 0.4 0.6 0.8 1.1 1.5 2.0 2.5 3.0 3.5 4.5 5.5 7.0
  let ta = k*100n + 20n
  let tb = k*100n + 100n
  meas tran tl integ lowv from=$&ta to=$&tb
  meas tran td integ dio from=$&ta to=$&tb
  meas tran lm max v(x1.lsg) from=$&ta to=$&tb
  meas tran il find i(vim) at=$&tb
  let low_ns = tl*1e9
  let diode_ns = td*1e9
  let clean = (low_ns lt 0.1) + (lm gt 0.8*v(vdda)[10])
  echo "pulse_ns = $w low_ns = $&low_ns diode_ns = $&diode_ns lsg_max_v = $&lm clean = $&clean il_ma = $&il"
  if clean lt 1
    let worst = worst + 1
  end
  if low_ns gt 0.1
    if 1 - low_ns/100 lt dmax
      if dmax gt 0.999
        let dmax = 1 - low_ns/100
      end
    end
  end
  let k = k + 1
end
echo "pulse_unclean_count = $&worst"
echo "pulse_duty_max_passed = $&dmax"
.endc
.end
