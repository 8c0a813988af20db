* sense_kick: kv_sense's drain-regulation loops after a 1 mA, 5 ns kick into VPA (design-review D1)
* kv_core closed loop, ENV at 0.9 V through 50 ohm, 20 ohm load, 45 mA into VPA from a bench source
* (the switcher's share, so the amplifier sits at its quiescent point), ISNS held at 0.6 V, each IB
* pin sinking 10 uA from a bench source behind 10 kohm, LA_EN high through 50 ohm. At 1 us a further
* 1 mA is pushed into VPA for 5 ns (1 ns edges). The levels before the kick are the means over the
* 200 ns before it; the window is 200 to 600 ns after it.
* Prints kick_isns_dev_ua (ISNS's worst deviation from its level in the window), kick_dp_dev_mv and
* kick_dn_dev_mv (the replica drains' worst deviations), kick_dp_mvpp and kick_dn_mvpp (their peak to
* peak in the window), the same peak to peak over the 200 ns before the kick (pre_), DP's and DN's
* largest deviations in the 200 ns after the kick (kick_dp_peak_mv, kick_dn_peak_mv), and kick_pass,
* 1 when ISNS is within 0.1 uA and DP and DN within 10 mV. The deviations and kick_pass are printed
* only when both drains sat within 50 mV of VPA before the kick and one moved 1 mV or more after it.
.include $ROOT/spice/kv_core.spice
VDD vdda 0 {vdd}
VEN en_s 0 {vdd}
REN en_s la_en 50
IB1 ib1_s 0 10u
RB1 ib_ota ib1_s 10k
IB2 ib2_s 0 10u
RB2 ib_buf ib2_s 10k
IB3 ib3_s 0 10u
RB3 ib_sns ib3_s 10k
VSN isns 0 0.6
VENV env_s 0 0.9
RENV env_s env 50
RL vpa 0 20
ISW 0 vpa dc 45m
IKICK 0 vpa PULSE(0 1m 1u 1n 1n 4n 10u)
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.save v(vpa) v(sdp) v(sdn) i(VSN)
.control
set num_threads=1
tran 0.1n 1.6u 0 0.1n
let isn = -1e6*i(VSN)
let dp = 1000*v(sdp)
let dn = 1000*v(sdn)

* levels before the kick
meas tran isn0 avg isn from=0.8u to=1u
meas tran dp0 avg dp from=0.8u to=1u
meas tran dn0 avg dn from=0.8u to=1u
meas tran dpq pp dp from=0.8u to=1u
meas tran dnq pp dn from=0.8u to=1u
meas tran isq pp isn from=0.8u to=1u
meas tran vpa0 avg v(vpa) from=0.8u to=1u

* window 200 to 600 ns after the kick
let disn = abs(isn - isn0)
let ddp = abs(dp - dp0)
let ddn = abs(dn - dn0)
meas tran isd max disn from=1.2u to=1.6u
meas tran dpd max ddp from=1.2u to=1.6u
meas tran dnd max ddn from=1.2u to=1.6u
meas tran dpw pp dp from=1.2u to=1.6u
meas tran dnw pp dn from=1.2u to=1.6u
meas tran isw pp isn from=1.2u to=1.6u
meas tran dnk max ddn from=1u to=1.2u
meas tran dpk max ddp from=1u to=1.2u
echo "kick_isns_level_ua = $&isn0"
echo "kick_dp_level_mv = $&dp0"
echo "kick_dn_level_mv = $&dn0"
echo "pre_isns_uapp = $&isq"
echo "pre_dp_mvpp = $&dpq"
echo "pre_dn_mvpp = $&dnq"
echo "kick_isns_uapp = $&isw"
echo "kick_dp_mvpp = $&dpw"
echo "kick_dn_mvpp = $&dnw"
echo "kick_dp_peak_mv = $&dpk"
echo "kick_dn_peak_mv = $&dnk"
* the deviations stand only for live loops that the kick reached: both replica drains held within
* 50 mV of VPA before it, and one of them moved at least 1 mV after it
let held = (abs(dp0 - 1000*vpa0) lt 50) * (abs(dn0 - 1000*vpa0) lt 50)
let moved = (dpk ge 1) + (dnk ge 1)
if held * moved > 0
  echo "kick_isns_dev_ua = $&isd"
  echo "kick_dp_dev_mv = $&dpd"
  echo "kick_dn_dev_mv = $&dnd"
  let ok = (isd le 0.1) and (dpd le 10) and (dnd le 10)
  echo "kick_pass = $&ok"
else
  echo "sense_kick: the replica drains were not held at VPA or the kick did not reach them; no deviation printed"
end
.endc
.end
