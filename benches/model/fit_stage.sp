* fit_stage: kv_drv switching the load current beside kv_core holding 0.9 V, on the macro's supplies
* The inductor is a bench sink of lv/rl out of VSW (its ripple is small against it), so VSW's
* levels give each switch's R_on and the body diode fills the dead times. A bench source supplies
* VPA's load current as the switcher does, so VPA moves only by what the edges couple through the
* supplies, grounds and substrate. Supplies, decoupling and the substrate are kv_top's and the
* whole-loop benches'.
.param lv=0.9 rl=20 tck=100n
.param duty={lv/vdd}
.param isw={lv/rl}
.csparam isw=isw
.csparam duty=duty
.csparam vdd=vdd
.csparam lv=lv
.options klu

* SUPPLIES, GROUNDS AND SUBSTRATE
VSA vdda_s 0 {vdd}
LSA vdda_s vdda_l 1n
RSA vdda_l vdda 0.1
VSP vddp_s 0 {vdd}
LSP vddp_s vddp_l 1n
RSP vddp_l vddp 0.1
LGA vssa vssa_l 1n
RGA vssa_l 0 0.1
LGP vssp vssp_l 1n
RGP vssp_l 0 0.1
RSUB vssa vssp 30
XCDA vdda_d vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XRDA vdda vdda_d sky130_fd_pr__res_generic_po w=12 l=1
XCDP vddp_d vssp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112
XRDP vddp vddp_d sky130_fd_pr__res_generic_po w=16 l=1
XCDM vssp vddp vssp vssp sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=3000

* BIAS AND ENABLES
VBR vbr 0 {vdd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1
VBE ben_s 0 {vdd}
RBE ben_s bias_en 50
VLE len_s 0 {vdd}
RLE len_s la_en 50
Vswen swens 0 {vdd}
Rswen swens sw_en 50
Vlson lsons 0 0
Rlson lsons ls_on 50
XB vdda vssa ibias bias_en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
RIB1 ib_int vdda 10k
RIB2 ib_ramp vdda 10k
RIB3 ib_cmp vdda 10k
RIB4 ib_clk vdda 10k

* LINEAR AMPLIFIER AT 0.9 V INTO 20 OHM
VENV env_s 0 {lv}
RENV env_s env 50
RL vpa 0 {rl}
CWV vpa vssa 1p
ILD 0 vpa {isw}
VSN isns 0 0.6
XC vdda vssa env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core

* SWITCHER AT THE DUTY OF 0.9 V
Vpwm pwms 0 PULSE(0 {vdd} 20n 1n 1n {duty*tck-1n} {tck})
Rpwm pwms pwm 50
XD vddp vssp vdda vssa pwm sw_en ls_on vsw zc ib_zc kv_drv
CWS vsw vssp 1p
Isink vsw 0 {isw}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsw) v(vpa) v(pwm) i(VSP) i(VSA)
tran 0.05n 700n 0 0.05n
rusage tranpoints
linearize v(vsw) v(vpa) v(pwm) i(VSP) i(VSA)
wrdata fit_stage.txt v(vsw) v(vpa) v(pwm) i(VSP) i(VSA)
echo "kvsched vdd=$&vdd isw=$&isw duty=$&duty lv=$&lv tck=100e-9 tw0=0.4e-6 tw1=0.7e-6"
destroy all

* POWER-DOWN: everything off, no load current
alter Vswen dc = 0
alter VBE dc = 0
alter VLE dc = 0
alter Isink dc = 0
alter ILD dc = 0
alter @Vpwm[pulse] = [ 0 0 20n 1n 1n 1n 100n ]
tran 1n 300n
meas tran ipdp avg i(VSP) from=200n to=300n
meas tran ipda avg i(VSA) from=200n to=300n
let ipd_a = -ipdp - ipda
echo "fit_stage_pd_a = $&ipd_a"
rusage time
.endc
.end
