* kv_integ bench: VC transimpedance (zero, pole), current-loop margin, ripple, clamps, precharge, park
* ISNS is a bench current source into VC; a 1 Gohm bench resistor to 0.6 V only sets the DC point.
* The loop figure uses the architecture's plant: T = Z_VC * A_M / (N * (sL + 0.2)), A_M = VDD/0.7,
* N = 1000, L = 4.7 uH (PWM delay not included).
* IB: 10 uA sunk by the bench (kv_bias stand-in); EN, PRE through 50 ohm with 1 ns edges.

.param env0=0.9
VDDA vdda 0 {vdd}
VSSA vssa 0 0
XI vdda vssa vc env pre ib en kv_integ
IIB ib 0 10u
VENV envs 0 {env0}
RENV envs env 50
VEN ens 0 dc {vdd} PULSE(0 {vdd} 100n 1n 1n 10 20)
REN ens en 50
VPRE pres 0 dc 0 PULSE(0 {vdd} 700n 1n 1n 200n 10)
RPRE pres pre 50
RDC vc vdc 1G
VDC vdc 0 0.6
IS 0 vc dc 0 ac 1
* transient stimuli (off in DC/AC): ISNS ripple as a 9.6 uA pp 10 MHz triangle from 1.2 us
BTR 0 vc I = time > 1.2u ? 4.8u*(4*abs((time-1.2u)/100n - floor((time-1.2u)/100n) - 0.5) - 1) : 0

.control
set num_threads=1
* --- transimpedance and the loop
ac dec 40 1k 100Meg
let z = v(vc)
let zm = abs(z)
let zp = 180/pi*cph(z)
meas ac fzero when zp=-45 cross=1
meas ac fpole when zp=-45 cross=2
meas ac z1meg find zm at=1e6
meas ac z10meg find zm at=1e7
let s = 2*pi*frequency*j(1)
let am = @VDDA[dc]/0.7
let t = z*am/(1000*(s*4.7e-6 + 0.2))
let tm = abs(t)
let tp = 180/pi*cph(t)
meas ac fc when tm=1
meas ac tpc find tp when tm=1
let pm = 180 + tpc
echo "integ_fzero_Hz = $&fzero"
echo "integ_fpole_Hz = $&fpole"
echo "integ_z1M_ohm = $&z1meg"
echo "integ_z10M_ohm = $&z10meg"
echo "integ_loop_fc_Hz = $&fc"
echo "integ_loop_pm_deg = $&pm"
* --- clamps: VC driven by a current past each clamp (DC, C open)
dc IS -70u 70u 1u
let vcc = v(vc)
meas dc vcl60 find vcc at=-60u
meas dc vcl10 find vcc at=-10u
meas dc vch10 find vcc at=10u
meas dc vch60 find vcc at=60u
echo "integ_clamp_lo_10uA_V = $&vcl10"
echo "integ_clamp_lo_60uA_V = $&vcl60"
echo "integ_clamp_hi_10uA_V = $&vch10"
echo "integ_clamp_hi_60uA_V = $&vch60"
destroy all
.endc

* second run: clamp leakage at the ramp's ends, ripple, precharge and park (by alter in transient)
.control
* clamp current (magnitude) at VC held at 0.25 and 0.95 V (inside the window: leakage into the loop)
alter RDC r = 1
alter VDC dc = 0.25
op
let il = 1e9*abs(i(VDC))
echo "integ_leak_at_0p25V_nA = $&il"
alter VDC dc = 0.95
op
let il = 1e9*abs(i(VDC))
echo "integ_leak_at_0p95V_nA = $&il"
alter VDC dc = 0.6
op
let isup = 1e6*(-i(VDDA))
echo "integ_idd_uA = $&isup"
alter RDC r = 1G
* power-down park: EN low (bias off too: the kv_bias stand-in sinks nothing)
alter VEN dc = 0
alter IIB dc = 0
op
let vpk = v(vc)
let ipd = 1e9*(-i(VDDA))
echo "integ_pd_vc_V = $&vpk"
echo "integ_pd_idd_nA = $&ipd"
.endc

* third: precharge from power-down (EN rises at 100 ns, PRE high 700-900 ns as the sequencer's
* 6 + 2 cycles), then the ripple
.control
alter IIB dc = 10u
setplot const
let worst_pre = 0
let worst_rr = 0
foreach ev 0.3 0.9 1.4
  alter VENV dc = $ev
  tran 0.5n 3.2u
  meas tran vni find v(xi.ni) at=900n
  meas tran vcp find v(vc) at=900n
  meas tran vcpp pp v(vc) from=2.2u to=3.2u
  let tgt = 0.25 + 0.7*$ev/@VDDA[dc]
  let epre = vni - tgt
  let aep = abs(epre)
  let rr = vcpp/0.7
  echo "precharge env $ev: ni = $&vni vc = $&vcp target = $&tgt err = $&epre; ripple_pp = $&vcpp ($&rr of 0.7 V)"
  if aep > worst_pre
    let worst_pre = aep
  end
  if rr > worst_rr
    let worst_rr = rr
  end
  destroy all
end
echo "integ_precharge_err_V = $&worst_pre"
echo "integ_ripple_ratio = $&worst_rr"
.endc
.end
