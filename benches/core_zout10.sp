* core_zout10: closed-loop output impedance of kv_core at 10 MHz, 0.9 V into 20 ohm
* ENV at 0.9 V through 50 ohm, 20 ohm load, ISNS held at 0.6 V, each IB pin sinking 10 uA from a
* bench source behind 10 kohm, LA_EN high through 50 ohm. A 1 A ac current into VPA, so |v(vpa)|
* is Zout. Prints vpa_v and zout10_ohm.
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
* the switcher's DC share of the load comes from this source, as in the loop, so the buffer sits
* at its quiescent point and carries only the ripple
IZ 0 vpa dc 45m ac 1
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.control
set num_threads=1
op
let vpa_op = v(vpa)
echo "vpa_v = $&vpa_op"
ac dec 50 1meg 30meg
let zm = mag(v(vpa))
meas ac zout10_ohm find zm at=10e6
.endc
.end
