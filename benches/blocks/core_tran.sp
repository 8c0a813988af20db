* core_tran: kv_core closed loop, ENV steps 0.3 -> 0.9 -> 1.4 V into 20 ohm with the switcher's ripple current
* ENV through 50 ohm with 1 ns edges; a 10 MHz triangle of 10 mA pp injected at VPA (the inductor's
* ripple, which the linear amplifier absorbs); each IB pin sinks 10 uA from a bench source behind
* 10 kohm (kv_bias stand-in); ISNS held at 0.6 V (the integrator's node); LA_EN through 50 ohm rises
* at 0.1 us, so the run starts from power-down (every node parked) as the sequencer starts it.
* Prints the DC error of VPA (mean over 10 periods) against the envelope source at each level, and
* the ripple peak to peak at 0.9 V.
.include $ROOT/spice/kv_core.spice
VDD vdda 0 {vdd}
VEN en_s 0 PWL(0 0 0.1u 0 0.101u {vdd})
REN en_s la_en 50
* bench bias: 10 uA into each IB pin's PMOS diode
IB1 ib1_s 0 10u
RB1 ib_ota ib1_s 10k
IB2 ib2_s 0 10u
RB2 ib_buf ib2_s 10k
IB3 ib3_s 0 10u
RB3 ib_sns ib3_s 10k
VSN isns 0 0.6
* envelope: 0.3 V, 0.9 V from 2.5 us, 1.4 V from 5 us; 1 ns edges, 50 ohm
VENV env_s 0 PWL(0 0.3 2.5u 0.3 2.501u 0.9 5u 0.9 5.001u 1.4)
RENV env_s env 50
RL vpa 0 20
* switcher ripple: 10 mA pp triangle at 10 MHz
ITRI 0 vpa PULSE(-5m 5m 0 50n 50n 1p 100n)
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en kv_core
.save v(vpa) v(env_s) i(VDD)
.control
set num_threads=1
tran 0.5n 7.5u
meas tran v03 avg v(vpa) from=1.5u to=2.5u
meas tran v09 avg v(vpa) from=4u to=5u
meas tran v14 avg v(vpa) from=6.5u to=7.5u
meas tran vmax max v(vpa) from=4u to=5u
meas tran vmin min v(vpa) from=4u to=5u
meas tran idd09 avg i(VDD) from=4u to=5u
let err03_mv = (v03 - 0.3)*1000
let err09_mv = (v09 - 0.9)*1000
let err14_mv = (v14 - 1.4)*1000
let ripple09_mvpp = (vmax - vmin)*1000
echo "err03_mv = $&err03_mv"
echo "err09_mv = $&err09_mv"
echo "err14_mv = $&err14_mv"
echo "ripple09_mvpp = $&ripple09_mvpp"
.endc
.end
