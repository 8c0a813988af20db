* Power-down leakage of kv_drv, kv_integ, kv_ramp, kv_cmp and kv_bias (design-review R10)
* The five cells are joined as in kv_top, every enable low, CLK running at 10 MHz, VSW and VPA at
* 0 V (the inductor into a 0 V VPA), IBIAS from a bench-only rail. The supply is vpd = 1.89 V
* whatever the corner's own, because the budget is stated at 1.89 V: run at x_ff_hot_rh (ff, 85 C).
* kv_bias's outputs to kv_core (IB_OTA, IB_BUF, IB_SNS) and to kv_clkdet (IB_CLK) are held at VDDA,
* the worst drain bias.
* Each cell has its own VDDA meter. Figures: each cell's current and the total, averaged over the
* last two CLK periods of a transient (state set by the enables), then the same total and the
* largest leakers device by device (drain current) from an operating point with CLK low.
.param vpd=1.89

* SUPPLIES
VSA vdda 0 {vpd}
VSP vddp 0 {vpd}
VSSP vssp 0 0
Vm_bias vdda vd_bias 0
Vm_int vdda vd_int 0
Vm_ramp vdda vd_ramp 0
Vm_cmp vdda vd_cmp 0
Vm_drv vdda vd_drv 0

* INPUTS
* enables low through 50 ohm, CLK at 10 MHz with 1 ns edges, ENV at 0 V
Ven ens 0 0
Ren ens en_lo 50
Vck cks 0 PULSE(0 {vpd} 25n 1n 1n 49n 100n)
Rck cks clk 50
Venv envs 0 0
Renv envs env 50
* IBIAS: 10 uA from a bench-only rail, clamped to it
VBR vbr 0 {vpd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1
Vm_ota vdda ib_ota 0
Vm_buf vdda ib_buf 0
Vm_sns vdda ib_sns 0
Vm_clk vdda ib_clk 0

* CELLS
XBIAS vd_bias 0 ibias en_lo ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
XINT vd_int 0 vc env en_lo ib_int en_lo kv_integ
XRAMP vd_ramp 0 clk en_lo ramp ib_ramp kv_ramp
XCMP vd_cmp 0 vc ramp pwm en_lo ib_cmp kv_cmp
XDRV vddp vssp vd_drv 0 pwm en_lo en_lo vsw zc ib_zc kv_drv

* INDUCTOR TO A 0 V VPA
LX vsw lx_m 4.7u
RXP vsw lx_m 11.8k
RXS lx_m vpa 0.2
VVPA vpa 0 0

.save i(Vm_bias) i(Vm_int) i(Vm_ramp) i(Vm_cmp) i(Vm_drv) i(VSP) i(Vm_ota) i(Vm_buf) i(Vm_sns) i(Vm_clk)
.tran 0.5n 1u
.control
set num_threads=1
run
meas tran a_bias avg i(Vm_bias) from=800n to=1u
meas tran a_int avg i(Vm_int) from=800n to=1u
meas tran a_ramp avg i(Vm_ramp) from=800n to=1u
meas tran a_cmp avg i(Vm_cmp) from=800n to=1u
meas tran a_drv avg i(Vm_drv) from=800n to=1u
meas tran p_drv avg i(VSP) from=800n to=1u
meas tran a_ota avg i(Vm_ota) from=800n to=1u
meas tran a_buf avg i(Vm_buf) from=800n to=1u
meas tran a_sns avg i(Vm_sns) from=800n to=1u
meas tran a_clk avg i(Vm_clk) from=800n to=1u
let na_bias = a_bias*1e9
let na_int = a_int*1e9
let na_ramp = a_ramp*1e9
let na_cmp = a_cmp*1e9
let na_drv_vdda = a_drv*1e9
let na_drv_vddp = -p_drv*1e9
let na_bias_out = (a_ota + a_buf + a_sns + a_clk)*1e9
let total_ua = (a_bias + a_int + a_ramp + a_cmp + a_drv - p_drv + a_ota + a_buf + a_sns + a_clk)*1e6
echo "pd_bias_na = $&na_bias"
echo "pd_bias_outputs_na = $&na_bias_out"
echo "pd_integ_na = $&na_int"
echo "pd_ramp_na = $&na_ramp"
echo "pd_cmp_na = $&na_cmp"
echo "pd_drv_vdda_na = $&na_drv_vdda"
echo "pd_drv_vddp_na = $&na_drv_vddp"
echo "pd_total_ua = $&total_ua"

* device by device, CLK held low
op
let opt = (i(Vm_bias) + i(Vm_int) + i(Vm_ramp) + i(Vm_cmp) + i(Vm_drv) - i(VSP) + i(Vm_ota) + i(Vm_buf) + i(Vm_sns) + i(Vm_clk))*1e6
echo "pd_total_op_ua = $&opt"
let lk0 = abs(@m.xdrv.xmhs_switch.msky130_fd_pr__pfet_01v8_hvt[id])*1e9
echo "leak_na xdrv.xmhs_switch $&lk0"
let lk1 = abs(@m.xdrv.xmls_switch.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmls_switch $&lk1"
let lk2 = abs(@m.xdrv.xmp_h4.msky130_fd_pr__pfet_01v8_hvt[id])*1e9
echo "leak_na xdrv.xmp_h4 $&lk2"
let lk3 = abs(@m.xdrv.xmn_h4.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmn_h4 $&lk3"
let lk4 = abs(@m.xdrv.xmp_h3.msky130_fd_pr__pfet_01v8_hvt[id])*1e9
echo "leak_na xdrv.xmp_h3 $&lk4"
let lk5 = abs(@m.xdrv.xmn_h3.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmn_h3 $&lk5"
let lk6 = abs(@m.xdrv.xmn_h2.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmn_h2 $&lk6"
let lk7 = abs(@m.xdrv.xmp_l4.msky130_fd_pr__pfet_01v8_hvt[id])*1e9
echo "leak_na xdrv.xmp_l4 $&lk7"
let lk8 = abs(@m.xdrv.xmn_l4.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmn_l4 $&lk8"
let lk9 = abs(@m.xdrv.xmp_l3.msky130_fd_pr__pfet_01v8_hvt[id])*1e9
echo "leak_na xdrv.xmp_l3 $&lk9"
let lk10 = abs(@m.xdrv.xmn_l3.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmn_l3 $&lk10"
let lk11 = abs(@m.xdrv.xmnd_sw.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmnd_sw $&lk11"
let lk12 = abs(@m.xdrv.xmn_pass.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xdrv.xmn_pass $&lk12"
let lk13 = abs(@m.xint.xmlc.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xint.xmlc $&lk13"
let lk14 = abs(@m.xint.xmhc.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "leak_na xint.xmhc $&lk14"
let lk15 = abs(@m.xint.xmbt.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "leak_na xint.xmbt $&lk15"
let lk16 = abs(@m.xint.xmbts.msky130_fd_pr__pfet_01v8[id])*1e9
echo "leak_na xint.xmbts $&lk16"
let lk17 = abs(@m.xint.xmdsw.msky130_fd_pr__pfet_01v8_hvt[id])*1e9
echo "leak_na xint.xmdsw $&lk17"
let lk18 = abs(@m.xint.xmotp.msky130_fd_pr__pfet_01v8[id])*1e9
echo "leak_na xint.xmotp $&lk18"
let lk19 = abs(@m.xint.xmotn.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xint.xmotn $&lk19"
let lk20 = abs(@m.xint.xmpbs.msky130_fd_pr__pfet_01v8[id])*1e9
echo "leak_na xint.xmpbs $&lk20"
let lk21 = abs(@m.xint.xmvcd.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xint.xmvcd $&lk21"
let lk22 = abs(@m.xint.xmbm1.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "leak_na xint.xmbm1 $&lk22"
let lk23 = abs(@m.xint.xmbm2.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "leak_na xint.xmbm2 $&lk23"
let lk29 = abs(@m.xint.xmhk.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xint.xmhk $&lk29"
let lk24 = abs(@m.xramp.xmnrst.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xramp.xmnrst $&lk24"
let lk25 = abs(@m.xramp.xmpc_charge.msky130_fd_pr__pfet_01v8[id])*1e9
echo "leak_na xramp.xmpc_charge $&lk25"
let lk26 = abs(@m.xcmp.xmp8_cs.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "leak_na xcmp.xmp8_cs $&lk26"
let lk27 = abs(@m.xcmp.xmn8_load.msky130_fd_pr__nfet_01v8[id])*1e9
echo "leak_na xcmp.xmn8_load $&lk27"
let lk28 = abs(@m.xcmp.xmp7_mir.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "leak_na xcmp.xmp7_mir $&lk28"
.endc
.end
