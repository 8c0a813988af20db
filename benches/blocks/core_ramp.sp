* core_ramp: kv_core closed loop, ENV ramped slowly 0.3 -> 1.4 -> 0.3 V through both follower hand-overs
* kv_core into 20 ohm; ENV through 50 ohm: held at 0.3 V to 2 us, up to 1.4 V at 22 us, down to 0.3 V at
* 42 us (55 mV/us, slow against the loop: each point near its operating point), crossing the
* followers' hand-over regions (about 0.75 V and 1.05 V) twice. Bench bias: each IB pin sinks 10 uA into
* a bench rail through a realistic source (10 uA with 5 Mohm output resistance behind 10 kohm, as a
* kv_bias mirror output). LA_EN from a 1 ns-edge source through 50 ohm, high at 0.1 us (the run starts
* from power-down). ISNS held at 0.6 V (the integrator's node).
* Bench-only probes (no load on the circuit): unity VCVS copies of VPA - ENV, PG and NG, each through a
* 1 MHz first-order high-pass (1 pF, 159 kohm): the ramp itself leaves under 10 mV there, ringing or a
* step at a hand-over passes whole.
* Prints, away from the turning points (3-21 us up, 23-41 us down; the worse slope):
*   ramp_err_mv        worst |VPA - ENV| (ENV at the core's pin)
*   ramp_err_up_mv, ramp_err_dn_mv   the same on each slope
*   ramp_hp_mvpp       VPA - ENV high-passed, peak to peak: ringing or chatter
*   pg_hp_mvpp, ng_hp_mvpp   PG and NG high-passed, peak to peak: steps at a hand-over
.include $ROOT/spice/kv_core.spice
VDD vdda 0 {vdd}
VEN en_s 0 PWL(0 0 0.1u 0 0.101u {vdd})
REN en_s la_en 50
* bench bias: 10 uA sunk from each IB pin's PMOS diode into the bench rail (ground)
IB1 ib1_s 0 10u
RO1 ib1_s 0 5meg
RB1 ib_ota ib1_s 10k
IB2 ib2_s 0 10u
RO2 ib2_s 0 5meg
RB2 ib_buf ib2_s 10k
IB3 ib3_s 0 10u
RO3 ib3_s 0 5meg
RB3 ib_sns ib3_s 10k
VSN isns 0 0.6
* envelope: slow triangle 0.3 -> 1.4 -> 0.3 V, 40 us in all
VENV env_s 0 PWL(0 0.3 2u 0.3 22u 1.4 42u 0.3 43u 0.3)
RENV env_s env 50
RL vpa 0 20
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
* probes: unity copies into 1 MHz high-passes
EHV hv 0 vpa env 1
CHV hv hvo 1p
RHV hvo 0 159k
EHP hp 0 xc.pg 0 1
CHP hp hpo 1p
RHP hpo 0 159k
EHN hn 0 xc.ng 0 1
CHN hn hno 1p
RHN hno 0 159k
.save v(vpa) v(env) v(hvo) v(hpo) v(hno)
.control
set num_threads=1
tran 1n 43u 0 2n
let err = v(vpa) - v(env)
meas tran eu_max max err from=3u to=21u
meas tran eu_min min err from=3u to=21u
meas tran ed_max max err from=23u to=41u
meas tran ed_min min err from=23u to=41u
* high-passed probes on each slope apart (the turn at 22 us is left out)
meas tran hvu_max max v(hvo) from=3u to=21u
meas tran hvu_min min v(hvo) from=3u to=21u
meas tran hvd_max max v(hvo) from=23u to=41u
meas tran hvd_min min v(hvo) from=23u to=41u
meas tran hpu_max max v(hpo) from=3u to=21u
meas tran hpu_min min v(hpo) from=3u to=21u
meas tran hpd_max max v(hpo) from=23u to=41u
meas tran hpd_min min v(hpo) from=23u to=41u
meas tran hnu_max max v(hno) from=3u to=21u
meas tran hnu_min min v(hno) from=3u to=21u
meas tran hnd_max max v(hno) from=23u to=41u
meas tran hnd_min min v(hno) from=23u to=41u
let eu = 1000*abs(eu_max)
if abs(eu_min) > abs(eu_max)
  let eu = 1000*abs(eu_min)
end
let ed = 1000*abs(ed_max)
if abs(ed_min) > abs(ed_max)
  let ed = 1000*abs(ed_min)
end
let ramp_err_mv = eu
if ed > eu
  let ramp_err_mv = ed
end
let ramp_hp_mvpp = 1000*(hvu_max - hvu_min)
if hvd_max - hvd_min > hvu_max - hvu_min
  let ramp_hp_mvpp = 1000*(hvd_max - hvd_min)
end
let pg_hp_mvpp = 1000*(hpu_max - hpu_min)
if hpd_max - hpd_min > hpu_max - hpu_min
  let pg_hp_mvpp = 1000*(hpd_max - hpd_min)
end
let ng_hp_mvpp = 1000*(hnu_max - hnu_min)
if hnd_max - hnd_min > hnu_max - hnu_min
  let ng_hp_mvpp = 1000*(hnd_max - hnd_min)
end
echo "ramp_err_up_mv = $&eu"
echo "ramp_err_dn_mv = $&ed"
echo "ramp_err_mv = $&ramp_err_mv"
echo "ramp_hp_mvpp = $&ramp_hp_mvpp"
echo "pg_hp_mvpp = $&pg_hp_mvpp"
echo "ng_hp_mvpp = $&ng_hp_mvpp"
.endc
.end
