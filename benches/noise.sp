* noise: output noise of the linear path at 0.9 V, 10 kHz-10 MHz (.noise estimate; design-review R5)
* kv_bias and kv_core, enables set by the bench (BIAS_EN and LA_EN high through 50 ohm), IBIAS 10 uA
* from a bench-only rail with a clamp, ENV 0.9 V through 50 ohm, ISNS held at 0.6 V (the integrator's
* node). Two operating points: no load (the buffer at its quiescent point, as when the switcher carries
* the load) and the linear amplifier carrying 20 ohm. For each it prints VPA and the output current,
* and the integrated output noise at VPA, unless VPA is more than 20 mV off 0.9 V (then an error and no
* figure). Prints noise_uvrms, the larger of the two. Sparse solver (KLU breaks .noise).
* kv_core comes from the sign-off configuration (a listed cell); no include here
VDD vdda 0 {vdd}
VBR vbr 0 {vdd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1
VEN en_s 0 {vdd}
REN en_s en 50
XB vdda 0 ibias en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
VENV env_s 0 0.9 ac 1
RENV env_s env 50
RL vpa vl 1e9
VIL vl 0 0
VSN isns 0 0.6
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.control
set num_threads=1
let nmax = 0
let nok = 0
* no load
op
let vp = v(vpa)
let il = i(VIL)*1000
echo "vpa_nl = $&vp"
echo "iload_ma_nl = $&il"
let err = abs(vp - 0.9)
if err > 0.02
  echo "Error: noise at nl refused: VPA $&vp is more than 20 mV off 0.9 V"
else
  noise v(vpa) VENV dec 20 10k 10meg
  * the first .noise makes plots noise1 (spectra) and noise2 (integrated)
  setplot noise2
  let n = onoise_total*1e6
  echo "noise_uvrms_nl = $&n"
  if n > nmax
    let nmax = n
  end
  let nok = nok + 1
end

* 20 ohm
alter RL = 20
op
let vp = v(vpa)
let il = i(VIL)*1000
echo "vpa_r20 = $&vp"
echo "iload_ma_r20 = $&il"
let err = abs(vp - 0.9)
if err > 0.02
  echo "Error: noise at r20 refused: VPA $&vp is more than 20 mV off 0.9 V"
else
  noise v(vpa) VENV dec 20 10k 10meg
  * the second makes noise3 and noise4
  setplot noise4
  let n = onoise_total*1e6
  echo "noise_uvrms_r20 = $&n"
  if n > nmax
    let nmax = n
  end
  let nok = nok + 1
end

if nok = 2
  echo "noise_uvrms = $&nmax"
end
.endc
.end
