* core_zout: closed-loop output impedance of kv_core against VPA, into 20 ohm
* kv_core closed loop, ENV through 50 ohm at 0.3, 0.6, 0.9, 1.2 and 1.4 V, 20 ohm load, ISNS held at
* 0.6 V, each IB pin sinking 10 uA from a bench source behind 10 kohm, LA_EN high through 50 ohm.
* A 1 A ac current into VPA: |v(vpa)| is Zout. Two loads at each level: r20, the buffer carrying the
* whole 20 ohm load; sw, the same load with its DC current supplied by the bench source as the
* switcher does in the loop, so the buffer sits at its quiescent point and carries only the ripple.
* Prints per point zout10_LOAD_MMM_ohm (MMM the level in mV), zout30 and the peak to 50 MHz at 0.9 V,
* then zout10_max_ohm and zpk50_max_ohm, the worst over every point.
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
IZ 0 vpa dc 0 ac 1
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.control
set num_threads=1
let zmax = 0
let pkmax = 0
let isw = 0
while isw < 2
  foreach lmv 300 600 900 1200 1400
    let lev = $lmv/1000
    alter VENV dc = $&lev
    if isw = 1
      set ld = sw
      let idc = lev/20
      alter IZ dc = $&idc
    else
      set ld = r20
      alter IZ dc = 0
    end
    op
    let vpa_op = v(vpa)
    let iq = -i(VDD)*1000
    echo "vpa_{$ld}_{$lmv}_v = $&vpa_op"
    echo "idd_{$ld}_{$lmv}_ma = $&iq"
    ac dec 50 100k 100meg
    let zm = mag(v(vpa))
    meas ac z10 find zm at=10e6
    meas ac z30 find zm at=30e6
    meas ac zpk max zm from=1e6 to=50e6
    echo "zout10_{$ld}_{$lmv}_ohm = $&z10"
    echo "zout30_{$ld}_{$lmv}_ohm = $&z30"
    echo "zpk50_{$ld}_{$lmv}_ohm = $&zpk"
    if z10 > zmax
      let zmax = z10
    end
    if zpk > pkmax
      let pkmax = zpk
    end
    destroy all
  end
  let isw = isw + 1
end
echo "zout10_max_ohm = $&zmax"
echo "zpk50_max_ohm = $&pkmax"
.endc
.end
