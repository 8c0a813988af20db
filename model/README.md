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
- Clock loss. A timer retriggered by each CLK rise drives the sequencer's `lost` after t_lost.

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

The inductor's values, the clock period and t_lost (300 ns) are given, not fitted.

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
