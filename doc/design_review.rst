Design review
=============

The plan was reviewed before any circuit (findings R1 to R12), a second reading of the plan added
two cases (S1, S2), the first whole circuit was reviewed from its netlists and from the
waveforms of a clean-clone CI run (C1 to C10), and the signed-off design was reviewed from its
netlists, layout, benches and model (D1 to D8, D13 to D16 and D26 here; D9 to D12 and D17 to D25 are
not yet taken up, except that D25's power-up state is mended in failure note 123). The crossed corners (X) are the block benches run
at the crossings that the specification's ranges allow. Each row gives the failing case, its
severity, the fix or the reason for none, and the run or test that covers it with its figure.

Severity: *high* breaks a locked row at some corner or lets a broken circuit pass; *medium* breaks
a budget of the plan or a row of the project's own; *low* costs margin or run time.

Where the figures come from:

- Whole-loop rows: CI's run of commit 79203db on a clean clone (`.ci/run`, which runs `signoff run
  signoff/kabvolt.toml`, SIGNOFF PASS) and `signoff sim signoff/kabvolt.toml BENCH --corner C`.
  CI's runs are named by their commit. A few figures are from the sign-off run made in the work
  tree on the design of commit 69ef1d8, named "the work-tree run". kv_core is simulated extracted
  (capacitance only) in every whole-loop bench and in the noise bench.
- Stability: in the runs of commit 79203db and before, the stability bench opened the loops of
  kv_core's schematic. From commit de33245 on it breaks them at ports of the extracted core (rows
  D1 to D3).
- kv_core alone, extracted: `signoff run signoff/kv_core.toml`.
- Block benches: `tclsh scripts/simblock.tcl benches/blocks/DECK.sp CORNER`, schematic, which
  applies the corner's devices, supply, temperature and resistor and capacitor corners as signoff
  does. Crossed corners: x_ff_hot_lv (ff, 1.71 V, 85 C, low R and C), x_ss_cold_rl and
  x_ss_hot_rl (ss, 1.71 V, -40 or 85 C, low), x_ff_cold_rh (ff, 1.89 V, -40 C, high) and
  x_ff_hot_rh (ff, 1.71 V, 85 C, high). `make blocks` reruns the list in the Makefile.
- Figures marked "scratch run" come from runs outside signoff that are written up in the design
  failure notes (their circuits and settings are given there).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test, figure
   * - R1
     - Ripple at ss_hot with the plan's Zout budgets: about 21 mV pp at 0.9 V into 20 ohm.
     - high
     - Budgets set at ss_hot: closed-loop Zout at 10 MHz at most 1.2 ohm, at most 2.5 ohm peak to 50
       MHz, global crossover at least 30 MHz. The Zout at 10 MHz is met; the peak and the crossover
       are not (the margins at the locked corners are 61-65 deg, so the loop was not pushed
       further).
     - core_zout.sp, buffer at its quiescent point, schematic (commit ad21760, before kv_buf's
       class-AB redesign): worst Zout at 10 MHz 0.29 (tt), 0.24 (ss_cold), 0.49 (ss_hot), 0.15
       (ff_cold) ohm; peak to 50 MHz 4.4, 3.5, 7.1, 1.9 ohm (budget 2.5: missed). Global crossover
       32-47 MHz in CI's run of commit 022c8e5 (stab.sp; plan 30 MHz: met; 13-21 MHz before the OTA
       change). kv_core alone, extracted, in
       CI's run of commit 022c8e5: 0.074-0.186 ohm at 10 MHz. Ripple row in that run: 10.07 (tt),
       8.76 (ss_cold), 11.11 (ss_hot), 8.48 (ff_cold) mV pp on the extracted core.
   * - R2
     - Followers without headroom at 0.9 V on 1.71 V, ss_cold.
     - high
     - Followers without body effect (lvt in isolated wells, bodies at their sources); hand-over
       outside 0.75-1.05 V.
     - buf_dc.sp at ss_cold, before kv_buf's class-AB redesign: the 1.4 V point converges (1.3995 V,
       70 mA); least active-follower margin 416 mV; open-loop Zout at 10 MHz at most 0.14 ohm; the
       PMOS follower carries 43 uA from 0.6 V, the NMOS follower 16 uA at 1.05 V, so the upper
       hand-over sits at the edge of the band. After the redesign (scratch run, failure note 79):
       margin 399 mV, open-loop Zout 0.142 ohm. Crossings: -24 mV margin at x_ff_hot_lv and
       x_ff_hot_rh (the PMOS follower at 0.3 V, 75 uA), open.
   * - R3
     - Replica drains not held at VPA at 0.3 and 1.4 V, ss_cold.
     - high
     - Regulated replica paths; four separate one-finger replicas a side (their mismatch averages);
       cascoded flip mirrors.
     - sense_dc.sp: gain error 2.7% (ss_cold), 4.2% (ff_cold) worst including ISNS at 0.25 V (was
       6%); offset 0.14 and 0.19 mA referred to the output; 4.8% and 2.8% at 10 MHz. Seeds 1-10 at
       tt: offset 0.07-0.44 mA (limit 1 mA, 3 sigma); the gain error under mismatch is 5-28%, open.
       Crossing x_ss_hot_rl: 7.1% gain error (run on an earlier cut), open. Switcher share in CI's
       run of commit 79203db: 95.2 (ss_hot) to 96.8% (tt) over the four corners.
   * - R4
     - PWM crossing levels outside one comparator pair; a MOS C_I depletes.
     - high
     - Ramp from a reference bottom; VC window inside the native pair's range; C_I a MIM capacitor.
     - cmp_delay.sp: worst delay 2.42 (tt), 2.14 (ss_cold), 2.84 (ss_hot), 1.93 ns (ff_cold),
       2.46-2.87 ns at the window's edges; the window (clamps at 60 uA) runs 0.058-1.236 V, inside
       the pair's switching range of -0.05 V to 0.73 VDDA at every corner. integ_ac.sp: zero 278,
       227, 213, 375 kHz; crossover 0.93-1.08 MHz; margin 62.8-65.3 deg. Crossings: 2.97 ns at
       x_ff_hot_lv, and a zero of 384 kHz at x_ss_cold_rl (margin 61.3 deg).
   * - R5
     - .noise needs an operating point and can't take the switcher.
     - medium
     - .noise on the linear path (kv_bias and kv_core extracted) at 0.9 V, with no load and
       carrying 20 ohm, the larger reported.
     - Noise row in CI's run of commit 79203db (a .noise estimate, kv_core extracted): 95.3 uV rms
       at tt and 107.7 at ss_hot, the worst; 78-108 uV rms over the four corners.
   * - R6
     - Duty and switches can't deliver the switcher's share at 1.4 V on 1.71 V.
     - high
     - 8 mm hvt PMOS and 3 mm NMOS switches; short PWM pulses filtered (a C-element of PWM and PWM
       delayed by four inverters): a pulse shorter than the delay is dropped, so the duty runs to
       0.93-0.96 and then to a clean 100%.
     - drv_ron.sp at ss_hot: R_on 0.637 ohm (high side), 0.379 ohm (low side); dead time 1.12-1.99
       ns over the locked corners. drv_pulse.sp: no unclean pulse at the four locked corners
       (before: 4 of 10 at tt). Share at 1.4 V in CI's run of commit 79203db: see R3.
   * - R7
     - Power-down entered with inductor current flowing.
     - high
     - Reverse sequence: high side off, low side on until the zero-current latch opens it, then the
       amplifier, then the bias; a damper on VSW while both switches are off and the switcher is
       stopped.
     - drv_drain.sp: current at the low side's opening -7.1/-5.0 (tt), -5.2/-2.8 (ss_cold),
       -6.6/-4.5 (ss_hot), -7.6/-5.6 mA (ff_cold) from 1.4/0.9 V; VSW within -0.078 and 1.396 V.
       Whole loop from 0.9 V into 20 ohm (rows pd_vsw_low, pd_vsw_high) in CI's run of commit
       79203db: -0.042 (ss_cold) to 0.946 V (ff_cold) at 85 C over the four corners. Entering
       power-down from 1.4 V into 20 ohm and at no load in the whole loop: not run.
   * - R8
     - The clock stops while the switcher runs.
     - high
     - kv_clkdet: two 249 fF MIM timers, each reset in one CLK phase and charged by a 1.1 uA copy
       of IB in the other, sensed by Schmitt stages; its LOST makes the sequencer drop READY and
       sw_en, drain the inductor through the low side, precharge VC and keep the amplifier on, and
       return to the precharge when CLK comes back.
     - clkdet.sp rows (CI's run of commit 79203db, schematic): trip 282-359 ns over the corners,
       250 ns at ff, 85 C, 1.71 V, 288-341 ns over ten samples at tt; release 1.6-3.8 ns; no false
       trip. The logic bench around the model stops CLK high and low for 2 us (row logic_bench).
       `make clockloss`, the whole loop with kv_core extracted (Long records, "Clock loss in the
       whole loop"): READY off 257-334 ns into the loss, VPA within 9.9 mV of 0.9 V, READY back
       1.08-1.13 us after CLK returns at the four corners. Open: VSW reaches 2.18 V at ss_cold with
       CLK held low, and the damper carries -7 mA through the loss at tt (signoff/pending,
       clockloss_vsw).
   * - R9
     - Gates floating in power-down; the bias source's current misread.
     - high
     - PG to VDDA and NG to VSSA in power-down, comparator parked, the bench's IBIAS on its own
       rail.
     - pd row, entered from a running loop, in CI's run of commit 79203db: 0.135 (tt) and 0.379 uA
       (ff_cold) at 85 C, 0.09-0.38 uA over the four corners; order and time met at every corner.
       In the work-tree run the switcher was off 0.8-1.0 ns, the amplifier 626-627 ns and the bias
       726 ns after EN. The 50 ns clamp time of PG and NG is not measured.
   * - R10
     - Power-down leakage without margin at ff, 85 C, 1.89 V.
     - high
     - Leakage budgeted device by device; hvt where a device stands the supply.
     - core_pd.sp (ff devices, 85 C, 1.89 V): kv_core 0.169 uA, largest the lvt followers MNSFA and
       MNSFB (70 nA each) and XMPCS (15.5 nA). drv_pd.sp at x_ff_hot_rh, 1.89 V: kv_drv, kv_integ,
       kv_ramp, kv_cmp and kv_bias 0.253 uA, largest three kv_integ precharge PMOS (78-79 nA each)
       and the high side (40.3 nA). Power-down row: see C1.
   * - R11
     - The model's 25% nearly used up by what it lacks.
     - medium
     - Damped decaps; the output impedance fitted large-signal as a kernel on the switcher's
       current (30 bins of 0.5 ns) from kv_core with a 10 MHz triangle injected on the macro's
       analog leads, and an edge-feedthrough kernel on VSW fitted with kv_drv switching beside
       kv_core on the macro's supplies and substrate.
     - Row model_ripple (model bench, kv_core extracted) in CI's run of commit 79203db: 10.3 (tt),
       3.1 (ss_cold), 2.6 (ss_hot), 20.0% (ff_cold). Runs of the model bench on commit 83a13bc: 10.4
       (tt), 4.2 (ss_cold), 12.2 (ss_hot), 19.6% (ff_cold); the planned 15% is missed at ff_cold,
       where a slow wander of about 1 mV between the edges and the edge spikes' growth beyond the
       linear kernels are what the model lacks (Kabvolt real-number model, "Results").
   * - R12
     - The sign-off run can't fit CI's 30 minutes as planned.
     - low
     - See C5.
     - See C5.
   * - S1
     - A power-down row measured from power-down passes a broken power-down.
     - high
     - pd.sp wakes the loop at 0.9 V into 20 ohm, lowers EN and checks the order and time of the
       steps and VSW, then the current.
     - Rows pd_sequence, pd_vsw_low, pd_vsw_high, power_down in CI's run of commit 79203db: met at
       every corner at 85 C (see R9).
   * - S2
     - Stability only at 0.3, 0.9 and 1.4 V misses the hand-over regions.
     - high
     - stab.sp sweeps 0.3-1.4 V in 50 mV steps, open and 20 ohm; core_ramp.sp ramps the envelope
       through both hand-overs.
     - Stability row in CI's run of commit 79203db (stab.sp, the schematic's loops): 49.1 deg worst
       (tt, 85 C), 53.3 at tt, -40 C, and 49.1-58.8 deg over the four corners and both
       temperatures. Crossing x_ss_hot_rl: 50.4 deg (stab.sp, schematic). core_ramp.sp at tt: 4.1
       mV worst error, 0.18 mV pp ringing.
   * - C1
     - The output PMOS leaks 91.4 uA at ff, 85 C, 1.89 V in power-down.
     - high
     - Output PMOS and its replicas pfet_01v8_hvt, 1000 fingers of 3 um; MP3A, MP3B and MB4 hvt.
     - Power-down row in CI's run of commit 79203db (85 C at every corner): 0.135 (tt) and 0.379
       uA (ff_cold), 0.09-0.38 uA over the four corners. core_pd.sp: see R10.
   * - C2
     - The sequencer's flops mis-step: ngspice does not control the step on the kit's cells.
     - high
     - Estimated wire loads on every net of the sequencer (2.25-11.25 fF), chgtol 1e-15 (under the
       smallest wire load's charge; failure note 132), and VSTEP in the bench environment: a
       source that drives nothing, with breakpoints every 0.25 ns over the first 1.5 ns of each
       clock edge, so the step stays short wherever the gated clock moves; elsewhere the step may grow to 1 ns. Every
       whole-loop figure is refused unless the sequence stepped as the RTL does, and the row
       seq_stepping runs benches/blocks/seq_step.sp at every corner.
     - seq_step.sp with the clock moved against the step grid (four delays, 0.5 and 1 ns largest
       steps, the four corners): without VSTEP 5 of 8 runs mis-stepped at ff_cold and 1 of 8 at
       tt; with it none of 48 (scratch runs). With 0.25 ns steps and no VSTEP, every whole-loop run
       at ff_cold had mis-stepped in one work-tree run of the previous design. Whole-loop runs at
       ff_cold with VSTEP and 1 ns: ripple, tone, eff, levels, pd, idle and wake stepped right
       (scratch runs).
   * - C3
     - Five benches pass a circuit whose switcher never starts.
     - high
     - scripts/post.tcl refuses a figure unless READY and sw_en are high over its window, VSW swings
       once a period, the inductor carries at least 90% of a 20 ohm load, and the sequence stepped
       3, 6, 2 and 8 periods apart.
     - tests/post.test: a stalled switcher, a missing READY (two ways), a late READY (two ways), a
       half share and a mis-stepped sequence are each refused; a ringing VSW is accepted; the good
       run passes.
   * - C4
     - The ripple figure is set by edge spikes and moves with the step.
     - high
     - Convergence run, then the trapezoidal rule at a 0.25 ns largest step; 30 ohm of substrate
       between VSSA and VSSP in the bench; the bounce cut with 1 nF of NMOS decap across VDDP, and
       kv_drv's damper held off while switching.
     - Scratch runs at tt (5.5 us, window 4.5-5.5 us): 20.87 mV pp trapezoidal at 1 ns, 23.18 at
       0.25 ns, 22.53 Gear at 1 ns, 22.66 Gear at 0.25 ns (329-896 s). With the decap the ripple
       fell from 21.5 to 11.0 mV pp and VSSA's bounce from 38 to 8.6 mV pp (scratch runs).
       drv_feed.sp: common mode 19 to 8.6 mV pp with the damper fix. The ripple against the largest
       step with VSTEP (C2): 11.16, 11.07 and 11.30 mV pp at 0.25, 0.5 and 1 ns (failure note 72).
       Ripple rows in CI's run of commit 022c8e5: 10.07 (tt), 8.76 (ss_cold), 11.11 (ss_hot), 8.48
       (ff_cold) mV pp on the extracted core; stretch met at ss_cold and ff_cold, missed at tt and
       ss_hot.
   * - C5
     - The sign-off run four to ten times slower than planned.
     - medium
     - Profiled (ngspice rusage in every deck): device evaluation is about three quarters of the
       analysis time, and the sequencer's 43 kit cells (about 490 transistors, half the loop's)
       take about half of it although they idle once READY is high; 4 to 5 Newton iterations a
       time point. Cuts: records shortened (5.5 to 3.6-5 us, levels 9.5 to 8 us, pd 8 to 7 us),
       the extracted core's parallel fingers merged (3051 to 185 instances), and the largest step
       from 0.25 to 1 ns once VSTEP holds the step short through the clock edges (C2); the ripple
       figure moved by 2% at most (failure note 72).
     - CPU time at tt on one thread, seven runs at once on 8 cores (scratch runs, commit f91bbef):
       wake 280 s, idle 257 s, pd 279 s, eff 333 s, ripple 344 s, tone 380 s, levels 576 s; in
       CI's run of commit 022c8e5 (eight runs at once): wake 307 s, ripple 303 s, tone 347 s, eff
       428 s, idle 464 s, pd 465 s, levels 799 s (aim 300 s: missed by five; at 0.25 ns they were
       420-1021 s). .ci/run on a clean clone: 43.4 minutes on 8 cores (2603 s; limit 45 met, aim 30
       missed); signoff starts the four levels runs about 23 minutes in, and they end the run
       (ff_cold took 16 minutes). CI's run of commit 79203db, with the model bench (four more
       whole-loop ripple runs and 127-135 s of block fits a corner), kv_clkdet in every whole-loop
       run and the sequencer's clock-loss logic: wake 280 s, ripple 400 s, eff 430 s, idle 394 s,
       pd 455 s, tone 420 s, levels 740 s at tt and 1126 s at ff_cold; .ci/run 50.1 minutes
       (3006 s; limit 45 missed, signoff/pending, ci_time), the levels runs starting about 30
       minutes in. Extracted netlists of one layout differ between builds in the order of their
       capacitors, and that alone moved whole-loop figures by up to 1% between two CI runs (ripple
       at tt 10.13 and 10.21 mV pp, failure note 100).
   * - C6
     - Block figures stated at corners they were not run at.
     - medium
     - scripts/simblock.tcl applies each corner's resistor and capacitor corners as signoff does.
     - Every block deck rerun at the four locked corners; the figures in this table are from those
       runs.
   * - C7
     - R2 and R3 still open from the plan.
     - high
     - See R2 and R3.
     - buf_dc.sp at ss_cold, sense_dc.sp at ss_cold and ff_cold and with ten seeds: see R2, R3.
       Efficiency under mismatch: 83.9-87.3% in all ten samples, VPA 1.389-1.399 V (scratch run of
       commit 36dc077, `signoff sim ... eff --samples 10`, tt), after kv_core's offset was designed
       down (OTA pair 80/1 um, mirror 30/1.5 um, dividers 4/66 um): core_offset.sp over seeds 1-10
       at tt reads 2.3-6.1 mV on the schematic (was 4.9-19.7) and 1.2-8.5 mV on the extracted core
       once each merged transistor draws its mismatch over its finger count (failure note 73).
   * - C8
     - Project files credited helpers by name.
     - low
     - The credits are removed.
     - `git grep` for such credits finds none.
   * - C9
     - VPA jumps 0.6-0.7 V above its level as the amplifier is enabled.
     - high
     - An 80 uA bias charges the buffer's large current-source gates, so the local loops hold before
       the OTA reaches its rail.
     - core_en.sp (schematic, before kv_buf's class-AB redesign): 2.4-3.2 mV above 0.9 V at the
       locked corners, 2.2-3.0 mV at the crossings, none as LA_EN falls. After the redesign, 0 mV
       at tt and ss_hot with kv_core extracted (scratch runs, failure note 79). Rows glitch_wake
       and glitch_pd in CI's run of commit 79203db, met at every corner: 3.5 mV worst at wake-up
       (ss_hot, 2.0 at tt) and 3.4 mV worst at power-down (tt, 85 C).
   * - C10
     - The ripple at 1.4 V is three times the limit.
     - high
     - Output minimum current 1.6 mA and follower current 400 uA, so the buffer still absorbs the
       ripple current where the NMOS follower is cut off. Then the cause found: kv_buf's class-AB
       loop crossed near 13 MHz with 11-24 deg. The stability bench now opens it (pm_ab_deg), and
       the loop was redesigned: sense ratio 1/50, CMI 5 x 5 um, asymmetric injection.
     - Whole-loop ripple at 1.4 V, ss_hot, extracted core: 26.4 mV pp in CI's run of commit
       69ef1d8; 32.7 mV pp (levels) and 32-34 mV pp in steady state (a 9 us run) before the
       class-AB redesign, scratch runs of commit f91bbef; 19.2 mV pp at ss_hot after it (scratch
       levels run of the final cut, failure note 79). Class-AB loop (stab.sp, schematic): 12.0 deg
       at tt and 11.1 at ss_hot before; after it the row's figure, the worst of every loop, reads
       49.1-58.8 deg at the four corners and both temperatures. Four attempts are in the design
       failure notes (75-78), the enable kick that the fourth caused in 79. In CI's run of commit
       79203db the ripple at 1.4 V reads 19.13 mV pp at ss_hot and the stability row (schematic)
       49.1-58.8 deg.
   * - X
     - Crossed corners: each block's shortest bench at ff, 85 C, 1.71 V; ss with low R and C; ff
       with high R and C.
     - medium
     - kv_integ's high clamp raised (it sat inside the ramp at ff, 85 C, 1.71 V and leaked 15-23
       uA), then rebuilt as a current comparator with an lvt precharge mirror; kv_cmp's native pair
       narrowed (no transition near 1.25 V at x_ff_hot_rh); C_MI 2 pF (23 deg at x_ss_hot_rl). The
       ff, 85 C, 1.71 V, low R and C crossing is kept as two rows (integ_precharge_cross,
       integ_leak_cross, through `at` on ff_cold); the others are `make crossings`.
     - kv_drv dead time 1.12-1.99 ns and R_on at most 0.64/0.38 ohm at every crossing; kv_cmp at
       most 2.97 ns in the window; kv_ramp 0.60-0.79 V pp; kv_bias 10.04-10.05 uA; core_en 2.2-3.0
       mV; core_zout at most 0.76 ohm at 10 MHz (block runs of the previous landing). kv_integ after
       its mend (integ_ac.sp, this landing): precharge error 0.043 and 0.048 V (was 0.116), clamp
       leak at 0.95 V 140 and 232 nA (was 2.95 and 4.78 uA), margin 61.4-65.0 deg at every
       crossing. stab.sp (global and local loops) 50.5-67.9 deg at the crossings after the OTA
       change. Open, in signoff/pending (crossings): buf_dc's -24 mV follower margin at the ff, 85
       C crossings; kv_integ's clamp passing 557 nA at the very ramp top at x_ff_hot_lv.
   * - D1
     - kv_sense's drain-regulation loops oscillate: after a 1 mA, 5 ns kick into VPA, DN in a limit
       cycle of about 400 mV pp near 34 MHz, ISNS swinging 6 uA pp (6 mA referred to i_a), at every
       corner; no bench saw it.
     - high
     - Both loops compensated: Miller capacitors 18 x 18 um with 2.7 kohm nulling resistors, the
       sink and source cascodes at L = 0.3 um, I_b 30 uA (failure notes 112-116). The loops' taps
       (SDP and SDPI, SDN and SDNI) are ports of kv_core, so stab.sp breaks them on the extracted
       core, sourcing and sinking 30 mA at 0.3, 0.9 and 1.4 V; the kick is a deck of its own. The
       drawn wiring cost 1-3 dB of gain margin, so the NMOS pairs' tails are at 2.5 uA, which puts
       the crossover below the poles the wiring adds (failure note 129); the P side's twin is 4%
       wide for the replicas' drawn stress (note 130).
     - sense_loop.sp, schematic: at least 72.4 deg and 10.85 dB at every point and corner before
       the tails were lowered (was -46 to +75 deg). On the extracted core, a sense-only copy of
       stab.sp through signoff sim: 11.36 dB and 63.2 deg worst over the eight points (8.35 dB and
       51.9 deg before). sense_dc.sp, schematic: gain error 2.79% at ss_cold, 4.28% at ff_cold.
       CI's clean-clone run of commit 66172f6 (extracted core): the sense loops 63.2-77.7 deg and
       11.37-13.72 dB (both rows met); the kick leaves ISNS within 3.9e-6 uA and SDP, SDN within
       4e-5 mV 200-600 ns later at every corner (rows met); the model bench's 10 MHz sense ratio
       N = 918-962 (open, signoff/pending, sense_hf).
   * - D2
     - Stability judged on the schematic while the whole loop simulates the extracted core: on
       the extracted core the class-AB and global loops had 42-43 deg at ss_hot, 85 C, 1.4 V into
       20 ohm.
     - high
     - The loop taps (OTAO and BUFI, FL and VPA, MI and MIK) are drawn as kv_core's ports and
       joined by kv_top; stab.sp runs the extracted netlist. MI's 50 fF pad removed (3 deg of both
       loops, failure note 121). The crossovers are not separated: kv_buf's Miller capacitors at
       38 x 38 um with a slower class-AB loop met the gain margin but kicked VPA by 182 mV at
       wake-up, so they were not kept (failure notes 125-128); the gain-margin row stays open.
     - CI's clean-clone run of commit 66172f6: the stability row on the extracted core 47.6 deg
       worst (ss, 85 C); the gain margin 5.67-9.52 dB (open, signoff/pending). The candidate of
       failure note 127 gave 52.2-63.4 deg and 10.79-13.49 dB at seven of the eight points and
       182 mV of overshoot at wake-up at ss_hot (signoff sim, extracted core).
   * - D3
     - The stability row passes with no loop at all (180 deg printed with LA_EN low), and no gain
       margin is printed.
     - high
     - stab.sp prints each loop's gain margin and withholds pm_deg and gm_db unless the global
       loop crossed unity at all 46 points; a row of the project's own holds the worst gain margin
       to 10 dB.
     - tests/stab.test: the deck with LA_EN low prints no margin and no crossover (tt, schematic).
       Gain margin row in CI's run of commit 66172f6: 5.67-9.52 dB on the extracted core (open, signoff/pending).
   * - D4
     - kv_core's resting current set by mis-biased class-AB sensors and triode sinks: 4.76 mA at
       tt, about 13 mW of idle in one seed.
     - medium
     - Not fixed. Sensors biased like the diodes they copy, lvt mirrors and new imbalances were
       tried: each lowered the output's resting current and took the 1.4 V ripple over its row
       (22.0 and 30.0 mV pp at ss_hot, failure notes 107-111). Rows of the project's own hold the
       resting current to 3.5 mA at tt and to 4.69 mA over ten seeds (idle under 12 mW), both in
       signoff/pending.
     - core_margin.sp, schematic: MLN -123 to -217 mV at every corner; MN1A/B 29 and 19 mV, MK2
       -112 and MQ2 -121 mV at ff, 85 C, 1.71 V. Rows rest_current and rest_current_mismatch in CI's run of commit 66172f6: 4.97 mA at tt and 3.77-6.15 mA over seeds 1-10, extracted core (open).
   * - D5
     - The rail switches cut the output's bias, not the followers: at ff, 85 C, 1.71 V the PMOS
       followers carry 67-69 uA in triode at 0.3 V; the OTA's input pair has 23 and 45 mV.
     - medium
     - Not fixed. Switches in the followers' drains starved the PMOS follower or latched VPA at
       0.94 V at ss_cold (failure note 110). In signoff/pending (d5_rail_switches, crossings).
     - buf_dc.sp at x_ff_hot_lv: -26.8 mV, 66 uA at 0.3 V; core_margin.sp there: 23 and 45 mV
       (schematic, this landing's block runs).
   * - D6
     - The sense replicas and class-AB sensors sit in diffusion islands unlike the fingers they
       copy, and the netlists run with sa = sb = 0.
     - high
     - Replicas and sensors drawn as fingers of the output arrays' middle rows, in pairs sharing a
       drain between the array's source strips; the drawn sa, sb and sd (replicas 29.3 and 30.3 um,
       sensors 28.9 and 29.9 um, the arrays' equivalent 8.57 um, sd 0.33 um) written into the
       schematics and added to the extraction (failure notes 117-119).
     - tests/layout_diff.test (each replica and sensor gate in its row's diffusion polygon, at
       least the array's sa each side; a scratch copy with one replica in an island is refused).
       sense_dc.sp, schematic: gain error 5.31% at ss_cold (budget 5%, in signoff/pending) and
       4.34% at ff_cold, offset 0.09 and 0.24 mA; with the islands and drawn stress it would have
       been 241% and 213%.
   * - D7
     - Every rail joint one via3 cut; the NMOS array's middle met3 near its limit.
     - high
     - The joints' worst currents from operating points of the core (layout/currents.tcl, `make
       currents`, at ff_cold, ss_hot and tt, sourcing 70 mA at 1.4 V, sinking 60 mA at 0.3 V and at
       0.9 V with 45 mA from a source); via arrays and tracks at 1.5 times them; source buses beside
       the replicas; the VPA strap 12 um (failure note 105).
     - tests/layout_em.test counts the cuts and widths of every joint in the GDS against the table
       (a scratch copy with one joint at one cut is refused). Worst joints: the arrays' 73.7 mA
       (PMOS source) and 64.1 mA (NMOS source), the VDDA plate link 3.1 mA.
   * - D8
     - The layout script is a general router with a copy of the netlists.
     - medium
     - The device table is gone: the script reads each device's model, sizes and terminals from
       spice/kv_core.spice and the schematics' netlists, and refuses a line it does not parse
       whole. The wiring is written out net by net: each row ends with its tracks in order, each
       net that leaves its row has a spine line naming its x and the rows it joins, and the output
       arrays name their replicas. A terminal drops onto its net's track in its own row; a net with
       no track there, a track nothing uses, a spine on a row without its net, or two rows of one
       net with no spine stop the script. The matched structures and current-sized joints are as
       before, and the GDS came out equal to the previous one on every layer (failure note 124).
     - tests/layout.test (the reader's refusals, the wiring errors, no device size in the script).
       DRC and LVS in `signoff run signoff/kv_core.toml` in CI's clean-clone run of commit 66172f6:
       SIGNOFF PASS, the planted replica fault caught.
   * - D13
     - Seven changes to the figure code of scripts/post.tcl passed every test.
     - high
     - Known-answer cases for every figure (tests/post.test on runs written by
       tests/cases/make_post_cases.tcl), with unequal levels in both orders.
     - Each of the seven changes, applied alone to a scratch copy, fails at least one case
       (efficiency doubled: post-eff-1; ipd reading VDDA twice: post-pd-1; best level taken:
       post-levels-1 to 3; power-down order reversed: post-pd-1, 2; clock-loss overshoot ignored:
       clockloss-8, 10; wake from t = 0: post-wake-1; 200 mV level tolerance: post-ripple-3).
   * - D14
     - Garbled inputs yield numbers: a repeated column name, windows outside the record, a
       settling time of 0.0 for a signal that never left the band, 0.0 dB with no tone.
     - medium
     - Each refused with an error, as are a wrong column count, a non-numeric cell and an empty
       window.
     - tests/kvmeas.test (table-5 to 8, window-1, swings-3, 4, crossings-2 to 4, settle-3, 4,
       fourier-4 to 6) and tests/post.test (post-garble-1 to 4, post-tone-2, 3).
   * - D15
     - ENV's input resistance 9.07 kohm at ff_cold (the datasheet said above 10 kohm); in
       power-down the dividers draw 128 (tt) to 153 uA (ff_cold) from a 1.4 V envelope (env_in.sp,
       schematic block runs).
     - medium
     - Dividers at L = 76 um, their lead capacitors at 30 x 30 um so the zero stays near 14 MHz
       (failure note 122); the power-down current stated in the datasheet. A row of the project's
       own holds the resistance to 10 kohm at every corner.
     - Row env_rin in CI's run of commit 66172f6: 10.42 kohm (ff_cold) to 14.71 kohm (ss_hot); env_pd_ua 94.9-133.7 uA.
   * - D16
     - Three review figures were from an older run than the one cited; the noise row was labelled
       schematic.
     - low
     - Every figure restated from the run it names (CI's run of commit 79203db where the table
       cites the sign-off run); the noise and stability benches named as running the extracted core.
     - This table; the figures that no record holds are left as written, with their runs.
   * - D26
     - EN high while the supplies rise lets the switcher run before the amplifier. Capacitance
       on VPA can leave the amplifier without phase margin.
     - medium
     - Conditions of use in the datasheet and sequencer note.
     - None, no bench drives either.
