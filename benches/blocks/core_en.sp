* core_en: kv_core enabled and disabled at ENV 0.9 V into 20 ohm, VPA's excursion above the level
* kv_bias feeds the IB pins (IBIAS 10 uA from a bench-only rail with a clamp); BIAS_EN rises at
* 0.1 us, LA_EN at 0.5 us once the bias pins have settled, and LA_EN falls at 2.5 us; both through
* 50 ohm with 1 ns edges. ENV at 0.9 V through 50 ohm, VPA into 20 ohm and a 140 ohm damper to
* ground (the switcher's network before it starts), ISNS held at 0.6 V.
* Prints rise_over_mv and fall_over_mv, VPA's highest excursion above 0.9 V after LA_EN rises and
* after it falls (0 when VPA never passes 0.9 V), settle_ns, the time from LA_EN's rise to VPA's
* last entry into 0.9 V +- 20 mV, and vpa_on_v, VPA before the fall.
.include $ROOT/spice/kv_core.spice
VDD vdda 0 {vdd}
VBR vbr 0 {vdd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1
VBE be_s 0 PWL(0 0 0.1u 0 0.101u {vdd})
RBE be_s bias_en 50
XB vdda 0 ibias bias_en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
VEN en_s 0 PWL(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)
REN en_s la_en 50
VENV env_s 0 0.9
RENV env_s env 50
RL vpa 0 20
RD vpa 0 140
VSN isns 0 0.6
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.save v(vpa) v(la_en)
.control
set num_threads=1
tran 0.2n 3.5u 0 0.5n
meas tran vrise max v(vpa) from=0.5u to=2.5u
meas tran vfall max v(vpa) from=2.5u to=3.5u
meas tran vpa_on_v avg v(vpa) from=2.3u to=2.5u
let err = abs(v(vpa) - 0.9)
meas tran tlast when err=0.02 cross=last from=0.5u to=2.5u
let rise_over_mv = 1000*(vrise - 0.9)
if rise_over_mv < 0
  let rise_over_mv = 0
end
let fall_over_mv = 1000*(vfall - 0.9)
if fall_over_mv < 0
  let fall_over_mv = 0
end
let settle_ns = 1e9*(tlast - 0.5u)
echo "rise_over_mv = $&rise_over_mv"
echo "fall_over_mv = $&fall_over_mv"
echo "settle_ns = $&settle_ns"
echo "vpa_on_v = $&vpa_on_v"
.endc
.end
