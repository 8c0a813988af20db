* buf_dc (design-review R2): kv_buf alone, VPA swept 0.3-1.4 V into 20 ohm (run at ss_cold)
* kv_buf loaded by its next stage (kv_sense on PG and NG, ISNS held at 0.6 V) and 20 ohm; IB pins sink
* 10 uA from bench sources behind 10 kohm; EN high through 50 ohm; follower taps joined to VPA.
* IN is set by a bench-only DC servo (gain 1000, 1 s low-pass) so that VPA sits at each target; at
* 10 MHz IN is held (the global loop open): the ac current into VPA gives the open-loop Zout.
* For each target TT (03 ... 14): vpa, the saturation margin vds - vdsat of each follower half that
* carries more than 20 uA (mV; 1000 = cut off), and zout10 (ohm). Then follower_sat_min_mv, the least
* margin of an active follower, and zout10_max_ohm.
VDD vdda 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 50
IB1 ib1_s 0 10u
RB1 ib_buf ib1_s 10k
IB3 ib3_s 0 10u
RB3 ib_sns ib3_s 10k
VSN isns 0 0.6
RL vpa 0 20
IZ 0 vpa dc 0 ac 1
* bench servo: IN follows the target at dc only; its output is held inside the rails so that the
* operating point cannot settle with IN tens of volts below ground
VT vt 0 0.9
BSV sx 0 V = max(0, min({vdd}, 0.9 + 1000*(v(vt) - v(vpa))))
RSV sx in 1
CSV in 0 1
XB vdda 0 in vpa pg ng ib_buf en vpa vpa vpa vpa mi mi kv_buf
XS vdda 0 pg ng vpa isns ib_sns en sdp sdp sdn sdn kv_sense
.control
set num_threads=1
let satmin = 1000
let zmax = 0
setplot const
foreach tg 0.3 0.4 0.5 0.6 0.7 0.75 0.8 0.9 1.0 1.05 1.1 1.2 1.3 1.4
  alter VT dc=$tg
  op
  let vp = v(vpa)
  let ina = @m.xb.xmnsfa.msky130_fd_pr__nfet_01v8_lvt[id]
  let ipa = @m.xb.xmpsfa.msky130_fd_pr__pfet_01v8_lvt[id]
  let mna = 1000*(@m.xb.xmnsfa.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xb.xmnsfa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mpa = 1000*(abs(@m.xb.xmpsfa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmpsfa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if abs(ina) < 20u
    let mna = 1000
  end
  if abs(ipa) < 20u
    let mpa = 1000
  end
  if mna < satmin
    let satmin = mna
  end
  if mpa < satmin
    let satmin = mpa
  end
  let inua = abs(ina)*1e6
  let ipua = abs(ipa)*1e6
  echo "t$tg vpa = $&vp insf_ua = $&inua ipsf_ua = $&ipua nsf_sat_mv = $&mna psf_sat_mv = $&mpa"
  ac lin 1 10meg 10meg
  let z10 = vecmax(mag(v(vpa)))
  if z10 > zmax
    let zmax = z10
  end
  echo "t$tg zout10 = $&z10"
  destroy all
end
echo "follower_sat_min_mv = $&satmin"
echo "zout10_max_ohm = $&zmax"
.endc
.end
