* core_offset: DC tracking error of kv_core at 0.3, 0.9 and 1.4 V into 20 ohm
* kv_core closed loop, ENV through 50 ohm, VPA into 20 ohm with no other source (the buffer carries
* the load), ISNS held at 0.6 V, each IB pin sinking 10 uA from a bench source behind 10 kohm,
* LA_EN high through 50 ohm. The error is VPA against ENV at the core's pin, so the divider's
* current through the source resistance does not count. With the kit's mismatch on, each seed is
* one sample. Prints offset_MMM_mv (signed) per level and offset_mv, the worst magnitude.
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
let worst = 0
let npts = 0
foreach lmv 300 900 1400
  let lev = $lmv/1000
  alter VENV dc = $&lev
  op
  let off = 1000*(v(vpa) - v(env))
  echo "offset_{$lmv}_mv = $&off"
  if abs(off) > worst
    let worst = abs(off)
  end
  let npts = npts + 1
  destroy all
end
if npts = 3
  echo "offset_mv = $&worst"
end
.endc
.end
