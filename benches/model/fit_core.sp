* fit_core: kv_core with kv_bias at 0.9 V into 20 ohm, the switcher's ripple current injected at VPA
.param lv=0.9 rl=20 lind=4.7u tck=100n
.param duty={lv/vdd}
.param ipp={lv*(1 - lv/vdd)*tck/lind}
.param ilo={lv/rl - ipp/2} ihi={lv/rl + ipp/2}
.csparam lv=lv
.csparam rl=rl
.csparam ipp=ipp
.csparam vdd=vdd

* SUPPLY, GROUNDS AND BIAS
* The analog supply and ground as in the macro and the whole-loop benches: the ripple current the
* buffer carries flows through their leads and the damped decoupling.
.options klu
VSA vdda_s 0 {vdd}
LSA vdda_s vdda_l 1n
RSA vdda_l vdda 0.1
LGA vssa vssa_l 1n
RGA vssa_l 0 0.1
RSUB vssa vssp 30
LGP vssp vssp_l 1n
RGP vssp_l 0 0.1
XCDA vdda_d vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XRDA vdda vdda_d sky130_fd_pr__res_generic_po w=12 l=1
VBR vbr 0 {vdd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1
VBE ben_s 0 {vdd}
RBE ben_s bias_en 50
VLE len_s 0 {vdd}
RLE len_s la_en 50

* ENVELOPE AND LOAD
VENV env_s 0 {lv} ac 1
RENV env_s env 50
RL vpa 0 {rl}
CWV vpa vssa 1p
VSN isns 0 0.6

* The inductor's current as a bench source: the load's DC current plus a triangle rising for
* D*T and falling for the rest, so the buffer carries only the ripple as in the loop.
VINJ inj vpa 0
ISW 0 inj PULSE({ilo} {ihi} 0 {duty*tck} {(1-duty)*tck} 1p {tck})

XB vdda vssa ibias bias_en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
XC vdda vssa env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
RIB1 ib_int vdda 10k
RIB2 ib_ramp vdda 10k
RIB3 ib_cmp vdda 10k
RIB4 ib_zc vdda 10k
RIB5 ib_clk vdda 10k

.control
set num_threads=1
save v(vpa) i(VSA) i(VSN) i(VINJ) v(env)

* closed-loop bandwidth from ENV with the buffer at its quiescent point
op
ac dec 20 100k 1g
let g = v(vpa)/v(env)
let gm = abs(g)
let g0 = gm[0]
let g3 = g0/sqrt(2)
meas ac f3db when gm=g3 fall=1
echo "fit_f3db_hz = $&f3db"
echo "fit_gain_dc = $&g0"
destroy all

* ripple current through the buffer, resampled on a 0.1 ns grid for the fit
tran 0.1n 1.5u 0 0.1n
rusage traniter tranpoints
linearize v(vpa) i(VSA) i(VSN) i(VINJ)
set wr_singlescale
set wr_vecnames
wrdata fit_core.txt v(vpa) i(VSA) i(VSN) i(VINJ)
echo "kvsched vdd=$&vdd lv=$&lv rl=$&rl ipp=$&ipp tck=100e-9 tw0=0.7e-6 tw1=1.5e-6"
rusage time
.endc
.end
