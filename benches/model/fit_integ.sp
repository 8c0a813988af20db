* fit_integ: kv_integ transimpedance at VC, clamps, precharge level and supply current
.param lv=0.9
.csparam lv=lv
.csparam vdd=vdd
VDDA vdda 0 {vdd}
XI vdda 0 vc env pre ib en kv_integ
IIB ib 0 10u
VENV envs 0 {lv}
RENV envs env 50
VEN ens 0 {vdd}
REN ens en 50
VPRE pres 0 0
RPRE pres pre 50

* ISNS as a bench current into VC; 1 Gohm to 0.6 V sets only the DC point.
RDC vc vdc 1G
VDC vdc 0 0.6
IS 0 vc dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSIMPEDANCE
ac dec 10 10k 100Meg
let zre = real(v(vc))
let zim = imag(v(vc))
wrdata fit_integ_ac.txt zre zim
destroy all

* CLAMPS
dc IS -12u 12u 2u
let vclamp = v(vc)
wrdata fit_integ_dc.txt vclamp
destroy all

* SUPPLY CURRENT AT REST, VC AT 0.6 V
alter RDC r = 1
op
let idd = -i(VDDA)
echo "fit_integ_idd_a = $&idd"
destroy all

* PRECHARGE LEVEL AT 0.3 AND 1.4 V
alter RDC r = 1G
alter VPRE dc = $&vdd
alter VENV dc = 0.3
op
let vpre = v(vc)
let ev = v(env)
echo "fit_integ_pre_lo_v = $&vpre"
echo "fit_integ_env_lo_v = $&ev"
destroy all
alter VENV dc = 1.4
op
let vpre = v(vc)
let ev = v(env)
echo "fit_integ_pre_hi_v = $&vpre"
echo "fit_integ_env_hi_v = $&ev"
destroy all
alter VPRE dc = 0
alter VENV dc = $&lv

* POWER-DOWN: EN low, bias off, VC held at 0.6 V
alter VEN dc = 0
alter IIB dc = 0
alter RDC r = 1
tran 1n 100n
meas tran ipd avg i(VDDA) from=50n to=100n
let ipd_a = -ipd
echo "fit_integ_pd_a = $&ipd_a"
rusage time
.endc
.end
