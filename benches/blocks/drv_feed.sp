* kv_drv bench (design-review C4): edge feedthrough from the power stage into VDDA and VSSA
* kv_drv switches at 10 MHz (duty 0.52) into the off-core inductor (4.7 uH, 11.8 kohm across,
* 0.2 ohm) and a VPA held at 0.9 V by a bench source through 0.2 ohm; the inductor starts at its
* valley current so that it carries about 45 mA on average (0.9 V into 20 ohm).
* Each supply and ground through 1 nH and 0.1 ohm as in benches/env.inc, kv_top's damped decaps,
* and a substrate resistance rsub between VSSA and VSSP.
* Figures over the last period (500-600 ns), prefix feed_sub_ with rsub and feed_nosub_ with the
* substrate path opened (1 Mohm, the coupling through kv_drv's devices alone): peak-to-peak of
* VDDA, VSSA, their common mode and their difference, and of VSSP; the inductor's mean current.

* Substrate between the analog ground's taps and the power stage's: 5 ohm. The p-substrate
* (about 10 ohm cm) under two tap rings a few hundred um long and 100-200 um apart gives tens of
* ohm; a few ohm is the low, strongly coupled end, which also stands for a shared seal ring.
.param rsub=5

* SUPPLIES
VSA vdda_s 0 {vdd}
LSA vdda_s vdda_l 1n
RSA vdda_l VDDA 0.1
VSP vddp_s 0 {vdd}
LSP vddp_s vddp_l 1n
RSP vddp_l VDDP 0.1
LGA VSSA vssa_l 1n
RGA vssa_l 0 0.1
LGP VSSP vssp_l 1n
RGP vssp_l 0 0.1
RSUB VSSA VSSP {rsub}

* kv_top's decaps: 100 pF behind 4 ohm on VDDA, 200 pF behind 3 ohm on VDDP
XCDA vdda_d VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XRDA VDDA vdda_d sky130_fd_pr__res_generic_po w=12 l=1
XCDP vddp_d VSSP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112
XRDP VDDP vddp_d sky130_fd_pr__res_generic_po w=16 l=1
Cw_vsw VSW VSSP 1p

* LOGIC INPUTS
* From VSSA-referenced bench sources through 50 ohm with 1 ns edges, as kv_cmp and kv_seq drive them.
Vpwm pwms VSSA PULSE(0 {vdd} 20n 1n 1n 51n 100n)
Rpwm pwms PWM 50
Vswen swens VSSA {vdd}
Rswen swens SW_EN 50
Vlson lsons VSSA 0
Rlson lsons LS_ON 50
* kv_bias stand-in: 10 uA sunk from IB
Iib IB VSSA 10u

XDRV VDDP VSSP VDDA VSSA PWM SW_EN LS_ON VSW ZC IB kv_drv

* INDUCTOR AND VPA
LX VSW lx_m 4.7u ic=0.0402
RXP VSW lx_m 11.8k
VIL lx_m lx_s 0
RXS lx_s VPA 0.2
RVPA VPA vpa_s 0.2
VVPA vpa_s 0 0.9

.save v(VDDA) v(VSSA) v(VDDP) v(VSSP) v(VSW) v(PWM) i(VIL) i(VSA) i(LGA)
.tran 10p 600n uic
.control
set num_threads=1
* SUBSTRATE AT RSUB
run
let vcm = (v(VDDA) + v(VSSA))/2
let vdm = v(VDDA) - v(VSSA)
meas tran vdda_pp pp v(VDDA) from=500n to=600n
meas tran vssa_pp pp v(VSSA) from=500n to=600n
meas tran cm_pp pp vcm from=500n to=600n
meas tran cm_max max vcm from=500n to=600n
meas tran cm_min min vcm from=500n to=600n
meas tran cm_avg avg vcm from=500n to=600n
meas tran dm_pp pp vdm from=500n to=600n
meas tran vssp_pp pp v(VSSP) from=500n to=600n
meas tran il_avg avg i(VIL) from=500n to=600n
let vdda_mvpp = vdda_pp*1e3
let vssa_mvpp = vssa_pp*1e3
let cm_mvpp = cm_pp*1e3
let cm_up_mv = (cm_max - cm_avg)*1e3
let cm_down_mv = (cm_min - cm_avg)*1e3
let dm_mvpp = dm_pp*1e3
let vssp_mvpp = vssp_pp*1e3
let il_ma = il_avg*1e3
echo "feed_sub_vdda_mvpp = $&vdda_mvpp"
echo "feed_sub_vssa_mvpp = $&vssa_mvpp"
echo "feed_sub_cm_mvpp = $&cm_mvpp"
echo "feed_sub_cm_up_mv = $&cm_up_mv"
echo "feed_sub_cm_down_mv = $&cm_down_mv"
echo "feed_sub_dm_mvpp = $&dm_mvpp"
echo "feed_sub_vssp_mvpp = $&vssp_mvpp"
echo "feed_sub_il_ma = $&il_ma"

* SUBSTRATE OPEN
alter RSUB r = 1e6
run
let vcm = (v(VDDA) + v(VSSA))/2
let vdm = v(VDDA) - v(VSSA)
meas tran vdda_pp pp v(VDDA) from=500n to=600n
meas tran vssa_pp pp v(VSSA) from=500n to=600n
meas tran cm_pp pp vcm from=500n to=600n
meas tran cm_max max vcm from=500n to=600n
meas tran cm_min min vcm from=500n to=600n
meas tran cm_avg avg vcm from=500n to=600n
meas tran dm_pp pp vdm from=500n to=600n
meas tran vssp_pp pp v(VSSP) from=500n to=600n
meas tran il_avg avg i(VIL) from=500n to=600n
let vdda_mvpp = vdda_pp*1e3
let vssa_mvpp = vssa_pp*1e3
let cm_mvpp = cm_pp*1e3
let cm_up_mv = (cm_max - cm_avg)*1e3
let cm_down_mv = (cm_min - cm_avg)*1e3
let dm_mvpp = dm_pp*1e3
let vssp_mvpp = vssp_pp*1e3
let il_ma = il_avg*1e3
echo "feed_nosub_vdda_mvpp = $&vdda_mvpp"
echo "feed_nosub_vssa_mvpp = $&vssa_mvpp"
echo "feed_nosub_cm_mvpp = $&cm_mvpp"
echo "feed_nosub_cm_up_mv = $&cm_up_mv"
echo "feed_nosub_cm_down_mv = $&cm_down_mv"
echo "feed_nosub_dm_mvpp = $&dm_mvpp"
echo "feed_nosub_vssp_mvpp = $&vssp_mvpp"
echo "feed_nosub_il_ma = $&il_ma"
.endc
.end
