* core_rest: kv_core's resting supply current at 0.9 V with no load
* kv_core closed loop, ENV at 0.9 V through 50 ohm, no load, ISNS held at 0.6 V, each IB pin sinking
* 10 uA from a bench source behind 10 kohm. LA_EN rises through 50 ohm at 0.2 us, so the state is set
* by the enable as in the loop, and the current is read 2.0-2.5 us into a transient, never from an
* operating point. Prints rest_ma, kv_core's VDDA current, rest_drift_ua, its change from the 0.5 us
* before (the settling check), and vpa_v; the current only when VPA is within 20 mV of 0.9 V. The margins of its devices are benches/blocks/core_margin.sp's.
.include $ROOT/spice/kv_core.spice
VDD vdda 0 {vdd}
VEN en_s 0 PWL(0 0 0.2u 0 0.201u {vdd})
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
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.save v(vpa) i(vdd)
.tran 1n 2.5u 0 2n
.control
set num_threads=1
run
meas tran iend avg i(vdd) from=2.0u to=2.5u
meas tran ipre avg i(vdd) from=1.5u to=2.0u
meas tran vend avg v(vpa) from=2.0u to=2.5u
let rest = -1000*iend
let drift = -1e6*(iend - ipre)
echo "vpa_v = $&vend"
* a core that does not hold VPA at its level (disabled, unbiased) prints no current
if abs(vend - 0.9) lt 0.02
  echo "rest_ma = $&rest"
  echo "rest_drift_ua = $&drift"
else
  echo "core_rest: VPA is not within 20 mV of 0.9 V; no resting current"
end
.endc
.end
