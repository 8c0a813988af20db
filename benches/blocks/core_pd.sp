* core_pd: kv_core in power-down at 85 C and 1.89 V, supply current and leakage device by device
* LA_EN and BIAS_EN low from the start; kv_bias (bias switch open, every sink off) drives the IB
* pins as in the macro, on its own supply so that the core's current is read alone. ENV sits at
* 0.9 V through 50 ohm, VPA into 20 ohm. The temperature and supply are the deck's own, whatever
* the corner: the device corner comes from simblock (ff_cold gives ff at 85 C here).
* Prints ipd_core_ua (kv_core's VDDA, averaged from a transient once settled), ipd_bias_ua, and the
* drain current of the largest devices (leak_*_na, from an operating point in the same state).
.temp 85
.param vpd=1.89
VDD vdda 0 {vpd}
VDB vddb 0 {vpd}
VBR vbr 0 {vpd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1
VEN en 0 0
XB vddb 0 ibias en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
VENV env_s 0 0.9
RENV env_s env 50
RL vpa 0 20
VSN isns 0 0.6
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.save i(VDD) i(VDB) v(vpa)
.control
set num_threads=1
tran 2n 3u
meas tran icore avg i(VDD) from=2u to=3u
meas tran ibias avg i(VDB) from=2u to=3u
meas tran vpa_pd max v(vpa) from=2u to=3u
let ipd_core_ua = -1e6*icore
let ipd_bias_ua = -1e6*ibias
echo "ipd_core_ua = $&ipd_core_ua"
echo "ipd_bias_ua = $&ipd_bias_ua"
echo "vpa_pd_v = $&vpa_pd"

* DEVICE LEAKAGE
op
let iop = -1e6*i(VDD)
echo "ipd_core_op_ua = $&iop"
let buf_pcs = 1e9*abs(@m.xc.xbuf.xmpcs.msky130_fd_pr__pfet_01v8_hvt[id])
let buf_ncs = 1e9*abs(@m.xc.xbuf.xmncs.msky130_fd_pr__nfet_01v8[id])
let buf_p1a = 1e9*abs(@m.xc.xbuf.xmp1a.msky130_fd_pr__pfet_01v8[id])
let buf_p3b = 1e9*abs(@m.xc.xbuf.xmp3b.msky130_fd_pr__pfet_01v8_hvt[id])
let buf_p1b = 1e9*abs(@m.xc.xbuf.xmp1b.msky130_fd_pr__pfet_01v8[id])
let buf_cyb = 1e9*abs(@m.xc.xbuf.xmcyb.msky130_fd_pr__pfet_01v8[id])
let buf_n1a = 1e9*abs(@m.xc.xbuf.xmn1a.msky130_fd_pr__nfet_01v8[id])
let buf_n1b = 1e9*abs(@m.xc.xbuf.xmn1b.msky130_fd_pr__nfet_01v8[id])
let buf_sht = 1e9*abs(@m.xc.xbuf.xmsht.msky130_fd_pr__pfet_01v8[id])
let buf_psfa = 1e9*abs(@m.xc.xbuf.xmpsfa.msky130_fd_pr__pfet_01v8_lvt[id])
let buf_nsfa = 1e9*abs(@m.xc.xbuf.xmnsfa.msky130_fd_pr__nfet_01v8_lvt[id])
let buf_cpg = 1e9*abs(@m.xc.xbuf.xmcpg.msky130_fd_pr__pfet_01v8[id])
let buf_sp = 1e9*abs(@m.xc.xbuf.xmsp.msky130_fd_pr__pfet_01v8_hvt[id])
let buf_q2 = 1e9*abs(@m.xc.xbuf.xmq2.msky130_fd_pr__pfet_01v8[id])
let ota_m7 = 1e9*abs(@m.xc.xota.xm7.msky130_fd_pr__pfet_01v8[id])
let ota_mt = 1e9*abs(@m.xc.xota.xmt.msky130_fd_pr__pfet_01v8[id])
let ota_m6 = 1e9*abs(@m.xc.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[id])
let sns_rp = 1e9*(abs(@m.xc.xsns.xmrp1.msky130_fd_pr__pfet_01v8_hvt[id]) + abs(@m.xc.xsns.xmrp2.msky130_fd_pr__pfet_01v8_hvt[id]) + abs(@m.xc.xsns.xmrp3.msky130_fd_pr__pfet_01v8_hvt[id]) + abs(@m.xc.xsns.xmrp4.msky130_fd_pr__pfet_01v8_hvt[id]))
let sns_rn = 1e9*(abs(@m.xc.xsns.xmrn1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xc.xsns.xmrn2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xc.xsns.xmrn3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xc.xsns.xmrn4.msky130_fd_pr__nfet_01v8[id]))
let sns_sn = 1e9*abs(@m.xc.xsns.xmsn.msky130_fd_pr__pfet_01v8[id])
let sns_tn = 1e9*abs(@m.xc.xsns.xmtn.msky130_fd_pr__pfet_01v8[id])
let sns_fp2 = 1e9*abs(@m.xc.xsns.xmfp2.msky130_fd_pr__pfet_01v8[id])
let sns_fn2 = 1e9*abs(@m.xc.xsns.xmfn2.msky130_fd_pr__nfet_01v8[id])
let sns_ibp = 1e9*abs(@m.xc.xsns.xmibp.msky130_fd_pr__pfet_01v8_lvt[id])
echo "leak_buf_pcs_na = $&buf_pcs"
echo "leak_buf_ncs_na = $&buf_ncs"
echo "leak_buf_p1a_na = $&buf_p1a"
echo "leak_buf_p3b_na = $&buf_p3b"
echo "leak_buf_p1b_na = $&buf_p1b"
echo "leak_buf_cyb_na = $&buf_cyb"
echo "leak_buf_n1a_na = $&buf_n1a"
echo "leak_buf_n1b_na = $&buf_n1b"
echo "leak_buf_sht_na = $&buf_sht"
echo "leak_buf_psfa_na = $&buf_psfa"
echo "leak_buf_nsfa_na = $&buf_nsfa"
echo "leak_buf_cpg_na = $&buf_cpg"
echo "leak_buf_sp_na = $&buf_sp"
echo "leak_buf_q2_na = $&buf_q2"
echo "leak_ota_m7_na = $&ota_m7"
echo "leak_ota_mt_na = $&ota_mt"
echo "leak_ota_m6_na = $&ota_m6"
echo "leak_sns_rp_na = $&sns_rp"
echo "leak_sns_rn_na = $&sns_rn"
echo "leak_sns_sn_na = $&sns_sn"
echo "leak_sns_tn_na = $&sns_tn"
echo "leak_sns_fp2_na = $&sns_fp2"
echo "leak_sns_fn2_na = $&sns_fn2"
echo "leak_sns_ibp_na = $&sns_ibp"
.endc
.end
