* kv_drv bench (R7): power-down drain, the low side opened at zero inductor current by ZC's latch
* Two copies of kv_drv, each with the off-core inductor (4.7 uH, 0.2 ohm, 11.8 kohm across) into a
* VPA held by a bench source through 0.2 ohm: X1 at VPA = 1.4 V, X2 at VPA = 0.9 V.
* 0-100 ns: SW_EN and PWM high (high side on); the inductor starts (uic) at a current that has
*   risen to about +70 mA at 100 ns.
* 100 ns: SW_EN falls and LS_ON rises at once (the sequencer's power-down): the low side drains
*   the inductor into VPA until ZC trips; kv_drv's latch must then hold the low side off while
*   LS_ON stays high (to 1.0 us) while VSW settles; LS_ON falls at 1.0 us (latch cleared), run to 1.3 us.
* Figures, suffix _x1 for X1 (VPA 1.4 V), _x2 for X2 (VPA 0.9 V): i_start_ma (inductor current at
*   the handover), t_off_ns and izc_ma (time and inductor current where LSG falls through VDD/2),
*   vsw_min_v and vsw_max_v (VSW from the low side's opening to 1.3 us), zc_end (ZC at 0.99 us,
*   VDD = tripped), lsg_max_after_v (LSG's highest value from 5 ns after its fall to 0.99 us: about 0
*   while the latch holds); vsw_max_lim_v = VDDP + 0.3 V. Aims: izc_ma in -10..+5,
*   vsw_min_v >= -0.3, vsw_max_v <= vsw_max_lim_v.
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Vssp vssp 0 0
* bias: kv_bias sinks 10 uA from each IB (bench stand-in)
Iib1 ib1 0 10u
Iib2 ib2 0 10u
* logic inputs from 50 ohm, 1 ns edges
Vpwm pwms 0 PWL(0 {vdd} 100n {vdd} 101n 0)
Rpwm pwms pwm 50
Vswen swens 0 PWL(0 {vdd} 100n {vdd} 101n 0)
Rswen swens sw_en 50
Vlson lsons 0 PWL(0 0 100n 0 101n {vdd} 1000n {vdd} 1001n 0)
Rlson lsons ls_on 50
X1 vddp vssp vdda 0 pwm sw_en ls_on vsw1 zc1 ib1 kv_drv
X2 vddp vssp vdda 0 pwm sw_en ls_on vsw2 zc2 ib2 kv_drv
* inductors: initial current so that 100 ns of high side (about VDD - VPA across L) ends near 70 mA
Lind1 vsw1 na1 4.7u ic={0.07 - (vdd - 1.4)*100n/4.7u}
Rpar1 vsw1 na1 11.8k
Rser1 na1 nb1 0.2
Vim1 nb1 vpa1 0
Rsrc1 vpa1 vpas1 0.2
Vpa1 vpas1 0 1.4
Lind2 vsw2 na2 4.7u ic={0.07 - (vdd - 0.9)*100n/4.7u}
Rpar2 vsw2 na2 11.8k
Rser2 na2 nb2 0.2
Vim2 nb2 vpa2 0
Rsrc2 vpa2 vpas2 0.2
Vpa2 vpas2 0 0.9
.save v(vdda) v(vsw1) v(vsw2) v(x1.lsg) v(x2.lsg) v(zc1) v(zc2) v(ls_on) i(vim1) i(vim2)
.tran 50p 1.3u uic
.control
set num_threads=1
run
let vh = v(vdda)[10]/2
let vlim = v(vdda)[10] + 0.3
echo "vsw_max_lim_v = $&vlim"
* X1: VPA = 1.4 V
meas tran i0_1 find i(vim1) at=100n
meas tran t_off_1 when v(x1.lsg)=$&vh fall=1 from=150n
meas tran izc_1 find i(vim1) when v(x1.lsg)=$&vh fall=1 from=150n
meas tran vmin_1 min v(vsw1) from=$&t_off_1 to=1.3u
meas tran vmax_1 max v(vsw1) from=$&t_off_1 to=1.3u
meas tran zce_1 find v(zc1) at=0.99u
let t2_1 = t_off_1 + 5n
meas tran lsgmax_1 max v(x1.lsg) from=$&t2_1 to=0.99u
let i0_ma_1 = i0_1*1e3
let izc_ma_1 = izc_1*1e3
let toff_ns_1 = t_off_1*1e9
echo "i_start_ma_x1 = $&i0_ma_1"
echo "t_off_ns_x1 = $&toff_ns_1"
echo "izc_ma_x1 = $&izc_ma_1"
echo "vsw_min_v_x1 = $&vmin_1"
echo "vsw_max_v_x1 = $&vmax_1"
echo "zc_end_x1 = $&zce_1"
echo "lsg_max_after_v_x1 = $&lsgmax_1"
* X2: VPA = 0.9 V
meas tran i0_2 find i(vim2) at=100n
meas tran t_off_2 when v(x2.lsg)=$&vh fall=1 from=150n
meas tran izc_2 find i(vim2) when v(x2.lsg)=$&vh fall=1 from=150n
meas tran vmin_2 min v(vsw2) from=$&t_off_2 to=1.3u
meas tran vmax_2 max v(vsw2) from=$&t_off_2 to=1.3u
meas tran zce_2 find v(zc2) at=0.99u
let t2_2 = t_off_2 + 5n
meas tran lsgmax_2 max v(x2.lsg) from=$&t2_2 to=0.99u
let i0_ma_2 = i0_2*1e3
let izc_ma_2 = izc_2*1e3
let toff_ns_2 = t_off_2*1e9
echo "i_start_ma_x2 = $&i0_ma_2"
echo "t_off_ns_x2 = $&toff_ns_2"
echo "izc_ma_x2 = $&izc_ma_2"
echo "vsw_min_v_x2 = $&vmin_2"
echo "vsw_max_v_x2 = $&vmax_2"
echo "zc_end_x2 = $&zce_2"
echo "lsg_max_after_v_x2 = $&lsgmax_2"
.endc
.end
