* kv_bias bench: output currents with BIAS_EN high and low, compliance, leakage in power-down
* IBIAS: 10 uA pushed into the pin from a bench-only rail (VREF, 1.8 V) with a clamp diode to it.
* Each output held at vo by its own 0 V meter (vo = 1.0 V, a PMOS diode's level, then swept).
* Prints each output's current, the worst error at vo = 0.3 and 1.2 V, the own supply current,
* and with BIAS_EN low the outputs' and VDDA's leakage at the corner's temperature and at 85 C.

.param vo=1.0
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VREF vref 0 1.8
IIB vref ibias 10u
DCL ibias vref dclamp
.model dclamp d is=1e-14
VEN ens 0 {vdd}
REN ens en 50
XB vdda vssa ibias en o1 o2 o3 o4 o5 o6 o7 o8 kv_bias
VO vo 0 {vo}
V1 vo o1 0
V2 vo o2 0
V3 vo o3 0
V4 vo o4 0
V5 vo o5 0
V6 vo o6 0
V7 vo o7 0
V8 vo o8 0

.control
set num_threads=1
op
echo "bias_out_uA: ota $&i(V1) buf $&i(V2) sns $&i(V3) int $&i(V4) ramp $&i(V5) cmp $&i(V6) zc $&i(V7) clk $&i(V8)"
let isup = 1e6*(-i(VDDA))
let vib = v(ibias)
echo "bias_idd_uA = $&isup"
echo "bias_vibias = $&vib"
print v(xb.ng) v(xb.nx)
let ia = 1e6*i(V1)
let ir = 1e6*i(V5)
echo "bias_ota_uA = $&ia"
echo "bias_ramp_uA = $&ir"
* compliance: output voltage swept
dc VO 0.1 1.6 0.05
let ir = 1e6*i(V5)
let e03 = 100*(ir[4]/10 - 1)
let e12 = 100*(ir[22]/10 - 1)
let e10 = 100*(ir[18]/10 - 1)
let e025 = 100*(ir[3]/10 - 1)
echo "bias_err_pct_at_0p25V = $&e025"
echo "bias_err_pct_at_0p3V = $&e03"
echo "bias_err_pct_at_1p0V = $&e10"
echo "bias_err_pct_at_1p2V = $&e12"
* power-down: BIAS_EN low, outputs still held at 1.0 V by the (stand-in) diodes
alter VEN dc = 0
alter VO dc = 1.8
op
let lk = 1e9*(i(V1)+i(V2)+i(V3)+i(V4)+i(V5)+i(V6)+i(V7)+i(V8))
let lkd = 1e9*(-i(VDDA))
let vib = v(ibias)
echo "bias_pd_out_leak_nA = $&lk"
echo "bias_pd_vdda_leak_nA = $&lkd"
echo "bias_pd_vibias = $&vib"
set temp = 85
option temp = 85
op
let lk = 1e9*(i(V1)+i(V2)+i(V3)+i(V4)+i(V5)+i(V6)+i(V7)+i(V8))
let lkd = 1e9*(-i(VDDA))
let lki = 1e9*(i(VREF))
echo "bias_pd_out_leak_85C_nA = $&lk"
echo "bias_pd_vdda_leak_85C_nA = $&lkd"
.endc
.end
