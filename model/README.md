# Kabvolt real-number model

kv_model.sv is the chip in real-number SystemVerilog, stepped every 20 ps, around the sequencer's
own RTL (instance u_seq of rtl/kv_seq.sv). Every parameter is read at time 0 from the file given
by `+params=FILE`, one `name value` pair a line, and a missing name stops the run. The parameters
are fitted by scripts/model_bench.tcl from block simulations at the corner of the run.

## Equations

- Linear amplifier. VPA = v_ref − R0·i_a + Σ_k L_k·s_k(i_L) + Σ_k F_k·s_k(VSW), where v_ref is
  ENV·gain + offset through a first-order pole at the closed-loop bandwidth and s_k(x) is the
  slope of x over the k-th 0.5 ns bin back from now. R0 and the first sum are the large-signal
  output impedance (30 bins) as the switcher's current i_L sees it, the second sum the edge
  feedthrough from VSW (40 bins). VPA is solved together with i_a = VPA/R_load − i_L. The kernel
  acts on i_L rather than i_a, because a kernel fitted on i_a and closed through the load diverged
  at ss_hot once the model left the fit's small signal (the amplifier's turn-on).
- Sense and integrator. I_SNS = i_a/N + offset into VC; C_p from VC to ground, R_z in series
  with C_I across it; VC clamped to the levels the integrator reaches at ±10 uA; while int_pre
  is high VC and C_I are held at the precharge level a + b·ENV.
- Ramp and comparator. The ramp restarts from its bottom on each CLK rise and rises at the
  fitted slope after the fitted start time; it stays at the bottom while sw_en is low. PWM is
  high while RAMP < VC, with separate delays for its two edges.
- Drivers and switches. A PWM rise opens the low side after t_lsoff and closes the high side one
  dead time later; a fall opens the high side after t_hsoff and closes the low side one dead time
  later. A closed switch is its R_on; in a dead time the body diode holds VSW at −V_d (or VDD + V_d
  for a negative current). With sw_en low, ls_on keeps the low side closed until the current
  reaches zero, where the zero-current latch opens it.
- Inductor. 4.7 uH with 11.8 kohm across it, then 0.2 ohm to VPA.
- Supply power. VDD·(I_q + max(i_a, 0) + i_L while the high side conducts) + E_drv·f_sw while
  switching; VDD·I_pd in power-down.
- Clock loss. A timer retriggered by each CLK edge drives the sequencer's `lost` after t_lost.

## Fits

| parameter | unit | deck | fit |
|---|---|---|---|
| la_gain, la_f3db_hz | , Hz | fit_core.sp | .ac from ENV, buffer at its quiescent point |
| zout_r_ohm, zout_kN_nh | ohm, nH | fit_core.sp | least squares of VPA on i_a and on the binned slopes of the injected current, a 10 MHz triangle of the switcher's ripple at 0.9 V into 20 ohm |
| sense_n, sense_offset_a | , A | fit_core.sp | line of I_SNS against i_a in the same run |
| drv_ron_hs_ohm, drv_ron_ls_ohm, drv_diode_v | ohm, V | fit_stage.sp | VSW's levels with 45 mA out of VSW |
| drv_lsoff_ns, drv_hsoff_ns, drv_dead_rise_ns, drv_dead_fall_ns | ns | fit_stage.sp | VSW's crossings after PWM's edges |
| drv_energy_j | J | fit_stage.sp | VDDP's energy a period less the high side's conduction |
| ft_kN_ps | ps | fit_stage.sp | least squares of VPA on VSW's binned slopes, with kv_core holding 0.9 V beside the switching stage on the macro's supplies and substrate |
| ramp_bottom_v, ramp_vpp_v, ramp_slope_v_per_ns, ramp_start_ns | V, V, V/ns, ns | fit_ramp.sp | kv_ramp into kv_cmp |
| cmp_delay_fall_ns, cmp_delay_rise_ns | ns | fit_ramp.sp | RAMP crossing VC to PWM's edges |
| integ_rz_ohm, integ_ci_f, integ_cp_f | ohm, F | fit_integ.sp | .ac impedance at VC |
| integ_clamp_lo_v, integ_clamp_hi_v, integ_pre_v0_v, integ_pre_gain | V, V, V, | fit_integ.sp | DC sweep and operating points |
| iq_run_a, i_pd_a | A | every deck | sum of the blocks' supply currents, running and in power-down |
| t_lost_ns | ns | benches/blocks/clkdet.sp | mean of kv_clkdet's trip times with CLK held high and held low; its supply currents join iq_run_a and i_pd_a |

The inductor's values and the clock period are given, not fitted.

## Running

The bench runs at each corner under signoff:

    signoff sim signoff/kabvolt.toml model --corner tt --out /tmp/model_tt

It prints `ripple_err_pct`, the two ripples in mV pp and every parameter. The model alone, with a
parameter file from such a run:

    iverilog -g2012 -o tb.vvp model/tb_ripple.sv model/kv_model.sv rtl/kv_seq.sv
    vvp -n tb.vvp +params=params.txt +out=model.txt +level=0.9 +rload=20 +vdd=1.8 \
        +ten_ns=200 +tstop_ns=4501 +tdense_ns=3400

The testbench runs 4 us of CLK with EN low before the record starts, so that the sequencer's
flops leave X as the transistors' do at power-up.

## Results

The model's ripple against the transistors', 0.9 V into 20 ohm, VPA's peak to peak over
3.5-4.5 us, from `signoff sim signoff/kabvolt.toml model --corner C` on commit 83a13bc (kv_core
extracted, the other blocks schematic), before kv_clkdet joined kv_top. After that merge it was
run at tt only (commit c87c0f0): 9.15 against 10.20 mV pp, 10.2%, fit CPU 122 s. The limit is
25%, the plan 15%.

| corner | model (mV pp) | transistors (mV pp) | error (%) | fit CPU (s) |
|---|---|---|---|---|
| tt | 9.15 | 10.21 | 10.4 | 96 |
| ss_cold | 8.34 | 8.70 | 4.2 | 118 |
| ss_hot | 10.44 | 11.90 | 12.2 | 91 |
| ff_cold | 6.81 | 8.47 | 19.6 | 114 |

The model's VPA follows the transistors' edge by edge (ripple_tt.png). What it lacks is a slow
wander of about 1 mV between the edges, which is not periodic at 10 MHz (a component near
21 MHz in kv_core's own transient with the triangle injected), and a large-signal growth of the
edge spikes that the linear kernels do not carry. Applied to the transistors' own inductor current
and VSW at ff_cold, the kernels of an earlier fit (without the analog supply's leads in
fit_core.sp) gave 6.3 mV pp against 8.5, so most of the error at ff_cold is in the amplifier's
kernel, not in the loop.

## Long records

`make track` and `make effcurve` run the model with the parameters that the bench fits at tt
(the tables go to build/). The figures below are from the parameters of the tt run above; the
transistors' points are benches/eff.sp at tt with its level changed (`signoff sim ... eff --at
lv=... --samples 0`), kv_core extracted.

| record | figure |
|---|---|
| 500 kHz, 0.6 V pp around 0.85 V into 20 ohm: gain | 0.011 dB |
| phase (VPA against ENV) | 0.000 deg |
| residual rms after the fitted sine, 5-11 us | 0.78 mV |

| level (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model efficiency (%) | 28.0 | 39.9 | 50.0 | 58.1 | 64.6 | 69.8 | 73.9 | 77.3 | 80.0 | 82.3 | 84.1 | 85.2 |
| transistors' efficiency (%) | 27.3 | | | | | | 74.7 | | | | | 85.8 |

The phase comes out at zero because two small terms cancel: the closed-loop pole at 147 MHz
lags by 0.2 deg, and the fitted R0 (−0.07 ohm at tt, a static term fitted on a ±5 mA ripple)
leads by about as much with the 10 mA the buffer carries at 500 kHz. The residual holds the
switching ripple.
