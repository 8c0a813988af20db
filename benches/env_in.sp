* env_in: kv_core's ENV input resistance, and the envelope source's current in power-down
* ENV through 50 ohm at 0.3, 0.9 and 1.4 V with the amplifier on (LA_EN high, each IB pin sinking
* 10 uA behind 10 kohm, VPA into 20 ohm, ISNS held at 0.6 V), then at 1.4 V in power-down (LA_EN
* low, the IB sinks off as kv_bias turns them off). The resistance is V(ENV) over the current into
* the pin, so the 50 ohm source does not count. Prints env_rin_MMM_kohm per level, env_rin_kohm
* (the least, withheld if any level reads above 50 kohm, an open divider), and env_pd_ua.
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
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.control
set num_threads=1
let least = 1e12
let most = 0
let npts = 0
foreach lmv 300 900 1400
  let lev = $lmv/1000
  alter VENV dc = $&lev
  op
  let rin = v(env)/(-i(venv))/1000
  echo "env_rin_{$lmv}_kohm = $&rin"
  if rin < least
    let least = rin
  end
  if rin > most
    let most = rin
  end
  let npts = npts + 1
  destroy all
end
* an open divider reads as a huge resistance: above 50 kohm at any level the figure is withheld
if npts = 3
  if most lt 50
    echo "env_rin_kohm = $&least"
  end
end
* power-down
alter VEN dc = 0
alter IB1 dc = 0
alter IB2 dc = 0
alter IB3 dc = 0
alter VENV dc = 1.4
op
let ipd = -i(venv)*1e6
echo "env_pd_ua = $&ipd"
.endc
.end
