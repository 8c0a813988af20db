# Design failures

Each failure met while designing Kabvolt: what failed, its cause, its fix. Runs are named by the
bench and corner that showed them (block benches in benches/blocks/ run with scripts/simblock.tcl;
whole-loop benches through `signoff sim signoff/kabvolt.toml BENCH --corner C`). A figure is from
the schematic unless it says that kv_core was extracted; every whole-loop run from item 64 on
simulates kv_core extracted.

## kv_sense
1. **Replica finger width.** What: 1:N replicas of another finger width than the output devices
   read 25% low on the NMOS path (sense_dc.sp, tt). Cause: the narrow-width effect moves the
   threshold of a 0.8 um finger against a 4 um one. Fix: the output devices are built of the
   replicas' finger width (2.0 um PMOS, 0.8 um NMOS).
2. **Uncascoded sink and twin.** What: 7-14% gain error and 2-3 mA offset drift over VPA
   (sense_dc.sp, tt). Cause: the twin's Vds sat at the flip mirror's diode voltage while the
   sink's followed VPA, and the bias sources' currents moved with VPA. Fix: cascode them all at
   about 0.17 V Vds; cascodes of L = 0.15 um still moved 60 mV through DIBL, L = 0.5 um holds.
3. **Open: accuracy with ISNS at 0.25 V.** What: 6% gain error with the ISNS pin at 0.25 V
   (sense_dc.sp, tt, ss_cold, ff_cold), against 1.5-2.3% at 0.6-0.95 V. Cause: the flip mirrors'
   outputs are not cascoded and the NMOS one nears triode there. Fix: not yet (next issue).

## kv_bias and the blocks' bias diodes
4. **Regular PMOS threshold near 1 V.** What: bias diodes of small pfet_01v8 needed 1.26-1.4 V
   of Vsg at 10 uA, which left the IB pins near 0.3 V, at the edge of the NMOS outputs'
   compliance; the high-clamp reference of kv_integ collapsed to ground (bias_dc.sp, integ_ac.sp,
   ss_cold). Cause: |Vt| of a narrow pfet_01v8 is about 1.0-1.1 V at ss, -40 C. Fix: lvt PMOS
   diodes (W = 8 um, L = 2 um) in kv_sense and kv_integ.

## kv_integ
5. **Slow precharge tail.** What: precharge did not reach its level in its two clock cycles at
   ss_cold (integ_ac.sp). Cause: the precharge tail's 5 pF gate sat on a switched bias line fed
   by 10 uA. Fix: the gate stays on the bias line and a series switch sits at the drain.
6. **Open: passive clamps.** What: with VC at 0.95 V inside the window, the high clamp leaks
   2.3 uA at tt and 8.4 uA at ss_hot into VC (integ_ac.sp), against an ISNS of 0.5-60 uA; and
   the clamp level follows VDDA. Cause: a passive diode clamp can't give both a small leak
   inside the window and under 0.1 V of overshoot at 60 uA. Fix: not yet (an amplified clamp or
   a reference that does not scale with VDDA; next issue).

## kv_ota, kv_buf, kv_core
7. **Net-name clash in kv_buf.** What: VPA latched at about 0.5 V or 0.9 V, in the operating
   point and in transient (core_tran.sp, tt). Cause: the new follower-source pins had the names of
   internal switched-source nodes, which shorted those current sources to VPA. Fix: the pins are
   named FNA, FNB, FPA, FPB.
8. **Overloaded class-AB injection.** What: the first feedback class-AB bias (injecting the
   minimum minus a reference, at 1/400 scale) could not hold the NMOS minimum current under load
   (core_tran.sp, tt). Cause: the branch mismatch was tens of uA against 1 uA of injection, and
   the excess-current mirror saturated. Fix: 16 times the minimum is injected at both branches'
   cascode sources, against a built-in branch imbalance.
9. **Class-AB replicas read 10x low.** What: the minimum selector's replicas of the output
   devices read about a tenth of the current (core_tran.sp, tt). Cause: their Vds (0.2 V against
   1.5 V on the output devices) matters a lot in weak inversion. Fix: lvt cascodes gated by the
   level-shifted follower gates hold their drains near VPA.
10. **Kit model bins.** What: pfet_01v8_lvt below L = 0.35 um and any device above W = 1 mm in
    one instance find no model. Fix: lvt PMOS at L >= 0.35 um; the 2 mm output PMOS is two
    instances of 1 mm (mult = 2).

## kv_cmp, kv_ramp, kv_drv
11. **Slow comparator (9-19 ns).** What: cmp_delay.sp at ss_cold. Cause: the first cut's
    high-impedance node swung rail to rail on a few uA; the second cut (NMOS pair, PMOS mirror, at
    VDDA - 0.2 V common mode) left stage 2 in triode with a 45 mV offset. Fix: a resistor-loaded
    native NMOS first stage, an lvt second stage and a third stage matched to the mirror: 2.1 ns.
12. **Comparator leakage at ff, 85 C (3.9 uA).** Cause: an internal node pulled low in
    power-down left a 20 um lvt PMOS standing VDD. Fix: that node is pulled high: 0.5 nA.
13. **Zero-current comparator stuck.** What: ZC stayed high with current flowing (drv_ron.sp,
    tt). Cause: an always-on pull-up meant to be weak gave about 7 uA. Fix: removed; ZC is forced
    high by logic at rest.
14. **hvt PMOS of W = 0.42 um aborts ngspice at ss.** Cause: that bin gives negative Pclm and Dsub,
    a fatal BSIM check. Fix: hvt PMOS of W >= 0.6 um.
15. **Ramp reset incomplete.** What: RAMP restarted 60 mV above its bottom (ramp.sp, tt). Cause:
    a 0.55 ns one-shot. Fix: delay-chain L = 0.8 um and a 20 um reset switch.
16. **Dead time under 1 ns at ff_cold (0.96 ns).** Fix: delay inverters from L = 0.5 to 0.65 um:
    1.12-1.99 ns over the corners (drv_ron.sp).
17. **Drain overshoot in power-down (design-review R7).** What: with the low side released only
    after the sequencer's two-flop synchronizer of ZC (2-3 cycles), the inductor current reached
    -60 to -90 mA (estimate from VPA/L). Fix: kv_drv latches ZC while LS_ON is high (after a 17 ns
    blanking) and opens the low side at once: -6.8 to -4.2 mA at the opening (drv_drain.sp, tt,
    ss_hot, ff_cold).
18. **VSW ringing after the drain.** What: once both switches were open at zero current, VSW rang
    between about 0 and 2 x VPA (2.5 V at VPA = 1.4 V; -0.39 V at 0.9 V; drv_drain.sp, tt).
    Cause: nothing absorbs the energy of the 4.25 pF at VSW with the 4.7 uH (36 MHz). Fix: a
    140 ohm damper (res_high_po and a 40 um NMOS) from VSW to VSSP, on while both switches are
    off: VSW within -0.06 and 1.40 V at tt, ss_hot and ff_cold. It loads the linear amplifier with
    VPA/140 ohm while the switcher is off (wake-up's first phases, the drain's tail).
19. **Net-name clash in kv_drv.** What: the latch held ZL at 0.8 V and the low side turned back
    on (drv_drain.sp, tt). Cause: the latch's nodes had the labels of the low-side driver chain,
    which xschem joins. Fix: unique names, checked against the previous netlist.
20. **Dead time moved by new sensing taps.** What: dead_rise at ss_hot went from 1.96 to 2.12 ns
    (drv_ron.sp). Cause: taps on the dead-time chain loaded it. Fix: separate inverters read the
    gates.

## kv_seq
21. **Sequencer too large for the whole-loop runs (design-review R12).** What: the first cut had
    80 cells, 23 flip-flops (964 MOSFETs); in ngspice the kit's cells took 28 s of subcircuit
    expansion and about two thirds of each whole-loop run. Fix: the outputs are the state with one
    3-bit counter reused for every phase and the drain timeout: 40 cells, 12 flip-flops, 512
    MOSFETs, the same behaviour in tests/seq/tb_kv_seq.sv.
22. **A possible int_pre pulse after power-up.** Cause: the phase bit could power up at 1 with the
    clock already gated. Fix: that bit is part of the clock gate's busy condition.

## kv_top and the bench environment
23. **Supply ringing slowed every whole-loop run.** What: 3371 timepoints, 906 of them rejected,
    for 1.2 us of wake-up (benches/wake.sp cut to 1.2 us, tt). Cause: the undamped 100 pF VDDA
    decap with the supply's and ground's 1 nH leads rang at about 350 MHz with a Q near 20 after
    every logic edge. Fix: the decap sits behind a 4 ohm poly resistor (sqrt(2 nH / 100 pF) =
    4.5 ohm): 1483 timepoints, 191 rejected.

## The linear amplifier's stability over 0.3-1.4 V (the second review's case 2)
The stability bench first ran at 0.3, 0.9 and 1.4 V only. Swept from 0.3 to 1.4 V in 50 mV steps
(benches/stab.sp, through scripts/simblock.tcl at the device corner and the corner's own
temperature), the first cut's worst margins were 62.4 deg at tt, 36.0 at ss_hot (1.4 V into
20 ohm, local loop), 30.3 at ff_cold (0.65 V into 20 ohm, global) and 43.7 at ss_cold (0.8 V into
20 ohm, global), against the locked 45 deg. Three attempts, each recorded:
24. **Attempt 1: the class-AB loop's pole near 30 MHz.** What: 36 deg in the local loop at 1.4 V
    into 20 ohm, ss_hot. Cause: the minimum-current node of the class-AB bias carries 1-2 uA, so
    its pole, with the bias loop's other nodes, sat near 30 MHz; the class-AB loop peaked on NG and
    notched the local loop where the output PMOS is in triode and the local crossover had fallen
    to about 30 MHz. Fix: a 1 pF MIM capacitor from that node to VSSA: ss_hot 67.1 deg; tt 62.5,
    ff_cold 31.1, ss_cold 43.9 (unchanged).
25. **Attempt 2: folded cascodes starved at the lower hand-over.** What: 30 deg at ff_cold,
    0.55-0.75 V into 20 ohm, and 44 deg at ss_cold, 0.75-0.85 V. Cause: the NMOS rail switch turns
    off at about Vtn while the PMOS follower still conducts; both cascodes fell to 0.1 uA and the
    local loop collapsed (local crossover 4 MHz). Fix: the cascode current from 100 to 200 uA
    (about 0.4 mA more in kv_buf): ff_cold 55.5, ss_cold 65.3, ss_hot 67.5, but tt fell to 59.2.
26. **Attempt 3: the local loops' zero resistors.** Fix: R_Z from L = 2 um to 1 um (a side test
    at 4 um gave 44.5 deg at tt): worst margins 70.9 deg at tt, 72.7 at ss_hot, 67.4 at ff_cold,
    69.5 at ss_cold; at the other temperature of each corner (the row's -40 and 85 C): 75.3 (tt,
    85 C), 70.1 (tt, -40 C), 78.0 (ff, 85 C). Closed-loop Zout at ss_hot (core_zout.sp): 0.205 ohm
    at 10 MHz and a 0.98 ohm peak (limits 1.2 and 2.5).

## Power-down
27. **127 uA in power-down (148 uA at 85 C).** What: the pd bench, entered from a running loop,
    read ipd_ua = 126.7 at tt and 147.3 at tt, 85 C, all of it from VDDA (`signoff sim
    signoff/kabvolt.toml pd --corner tt`). Cause: kv_buf parked the lvt PMOS level shift's gate
    and drain (VINP) at VDDA while its body sits at IN, which the OTA parks at VSSA: the drain
    junction was forward biased. Fix: VINP parked at VSSA by an NMOS: kv_core draws 0.34 uA in
    power-down at tt (a scratch block deck, kv_core alone, EN low).
28. **Sequencer hold race under mismatch.** What: in 3 of 10 mismatch samples of the eff bench at
    tt (`signoff run`, row efficiency_mismatch) the switcher never started: int_pre pulsed and
    sw_en never rose, so the linear amplifier carried the whole 70 mA (efficiency 65-66%). Cause:
    the en synchronizer ran on the free-running clock and fed flops on the gated clock, which lags
    it by the clock gate's delay: a hold race, lost in transistors when mismatch moved the
    delays. Fix: every flop on the gated clock, the gate opened by en itself (the gate's latch is
    transparent only while CLK is low, so no short pulse): all 10 samples switch (`signoff sim
    signoff/kabvolt.toml eff --corner tt`).

## Whole loop, sequencer and bench environment
29. **Idle power read 12.8 mW at tt (limit 12), a symptom of the same race.** What: the idle
    row read 12.81 mW (10.5 mW from VDDA) in a `signoff run` with the sequencer of item 28, against
    6.1 mW once fixed. Cause: the switcher had not started, so the linear amplifier carried the
    drain damper's VPA/140 ohm = 6.4 mA (kv_drv, item 18) from VDDA. Fix: item 28.
30. **Efficiency under mismatch.** What: with the sequencer fixed, sample 1 of 10 can't hold 1.4 V
    (1.368 V, so no figure), and samples 3 and 10 read 75.1% and 79.5% against 91% nominal
    (`signoff sim signoff/kabvolt.toml eff --corner tt`). Cause, as far as analysed: the sense's
    offset under mismatch (not yet run at block level, design-review R3) leaves part of the DC
    current to the linear amplifier. Fix: not yet (next issue).
31. **Ripple edge spikes.** What: ripple 11.95-17.7 mV pp over the corners in `signoff run`,
    of which about 4 mV pp was the smooth triangle and the rest spikes at VSW's edges. Once the
    bench carried a 30 ohm substrate resistance between VSSA and VSSP (design-review C4), the
    spikes grew to about +-10 mV and the figure to 20.9 mV pp at tt. Cause: the high side turns on hard after the
    dead time (the low side's body diode conducts, VSW swings from -0.6 to 1.76 V), drawing 10-20 pC
    from VDDP in under a nanosecond. The 200 pF decap behind its 3 ohm damper could not supply it,
    so VDDP fell by 187 mV and VSSP rose by 164 mV at each rise (273 and 244 mV pp), and the
    substrate carried that into VSSA (38 mV pp, common mode with VDDA). Fix: 1 nF of thin-oxide
    NMOS gate straight across VDDP and VSSP in kv_top: VDDP and VSSP 59 mV pp, VSSA 8.6 mV pp,
    ripple 11.0 mV pp (scratch runs of the ripple deck cut to 3.9 us at tt, window 3.5-3.9 us, on
    the circuits of commit 968aefb; the undamped decap behind 1 ohm gave 12.8 mV).
32. **Sequencer flip-flops that mis-step (first called an artefact of the trapezoidal rule).**
    What: in `signoff run` the sequencer misbehaved at some corners and not at others: the
    switcher never started (pd at tt, 85 C), bias_en fell with la_en and sw_en still high (eff at
    ss_cold), or the wake-up took 3.86 us (ss_cold). Cause: the kit's cell netlists carry no
    junction areas or wiring, so a flop's inner nodes hold less charge than ngspice's default
    chgtol (1e-14 C) and the step is not controlled on them. Two mechanisms were seen in runs that
    saved the flops' nodes (scratch runs of a 3.2 us wake-up deck): at tt, the gated clock rose from
    0.015 to 1.575 V inside one 0.32 ns step and the counter's flops kept their state through two
    clock edges; with chgtol at 1e-15 but no wire loads, at ss_cold, a counter flop fell from
    1.71 V to 0.035 V with its clock low, inside one 1.53 ns step over a VSW fall, while VDDA moved
    by 0.5 mV. The trapezoidal rule was not the cause: Gear at maxord 2 also mis-stepped at tt.
    Fix: item 33.
33. **Step control on the sequencer (design-review C2).** The 3.2 us wake-up deck was run at the
    four corners with each choice, and the sequence checked against the RTL's 3, 6, 2 and 8
    periods (scratch runs on the circuits of commit 968aefb, up to 14 at once on 8 cores):

    | choice | tt | ss_cold | ss_hot | ff_cold | time points at tt |
    |---|---|---|---|---|---|
    | defaults (chgtol 1e-14) | mis-step | mis-step | right | mis-step | 3,371 accepted |
    | Gear, maxord 2 | mis-step | right | | | 10,942 |
    | wire loads only | mis-step | right | | | 5,865 |
    | chgtol 1e-17 | right | mis-step | | | 23,640 |
    | chgtol 1e-16 | right | | | | 16,779 |
    | chgtol 1e-15 | right | mis-step | right | right | 10,600 |
    | wire loads and chgtol 1e-15 | right | right | right | right | 10,753 |
    | wire loads and chgtol 3e-15 | right | right | right | right | 8,661 |

    Fix: estimated wire loads on every net of the sequencer (1.5 fF plus 0.75 fF a pin, 2.25 to
    11.25 fF, from scripts/seq_spice.tcl) and chgtol 3e-15 in the bench environment, just under
    the 3.8 fC that the smallest wire load holds at 1.71 V, so that no flop can change state
    without the step being checked on a net it drives. Every whole-loop figure is now refused
    unless the sequence stepped as the RTL does (scripts/post.tcl).
    Open: in the first whole sign-off run with these settings (1-2 ns largest steps), 3 of 35 runs
    still mis-stepped (tone and pd at ff_cold, one eff mismatch sample); with a 0.25 ns largest
    step in every deck those two reruns stepped right (`signoff sim`), but in the next whole run,
    with the extracted core, every whole-loop run at ff_cold and -40 C mis-stepped the same way
    (READY 9 or 10 periods after sw_en instead of 8: ripple, tone, eff, wake), while every run at
    tt, ss_cold, ss_hot and at ff, 85 C stepped right. The 3.2 us wake-up deck at ff_cold with
    the same circuits and settings, run outside signoff, stepped right, and so did it with the
    clock written as a PWL with a point every 25 ps over each rise, which makes ngspice place time
    points through the flops' switching (53% more time points; scratch runs). The sign-off run's
    own wake deck at ff_cold, rerun with the sequencer's nodes saved, showed the cause: at a
    falling clock edge the gated clock fell from 1.90 to 0.17 V inside one 0.23 ns step, and the
    counter flop cnt_0 fell from 1.89 to 0.37 V in the same step (a positive-edge flop changing at
    a falling edge), so the counter lost one period. Its 6 fF wire load did not stop the step.
    In CI's run on a clean clone of the same design every ff_cold run stepped right: the
    extraction made there lists its capacitors in another order (Magic's output order is not
    stable), and that is enough to change the outcome, so the mis-step is marginal and not
    reproducible run to run. The wake deck that mis-stepped, rerun with the clock written with a
    time point every 25 ps through both of its edges, stepped right, at 2.25 times the time points
    (a scratch run). Next: that clock, or a cheaper one, checked over whole sign-off runs.
34. **Ripple figure set by the step (design-review C4).** The ripple deck at tt (commit 968aefb's
    circuits, 5.5 us, window 4.5-5.5 us, wire loads and chgtol 1e-15) read 20.87 mV pp with the
    trapezoidal rule at a 1 ns largest step, 23.18 mV at 0.25 ns, 22.53 mV with Gear (maxord 2) at
    1 ns and 22.66 mV with Gear at 0.25 ns; the smooth part (a 2 ns average) was 6.5-7.0 mV in all
    four. The spikes were under-resolved at 1 ns. Fix: the ripple and levels decks run the
    trapezoidal rule at a 0.25 ns largest step, where it agrees with Gear within 0.5 mV.

## Linear amplifier: power-down leakage, ripple near 1.4 V, enable glitch, sense (C1, C7, C9, C10)
Block decks through scripts/simblock.tcl at the locked corners unless named.
35. **Output PMOS leaking 91 uA in power-down at ff, 85 C (C1).** Cause: a 2 mm standard-Vt
    pfet_01v8 at L = 0.15 um stands the supply with Vgs = 0. Fix: XMPCS and its replicas are
    pfet_01v8_hvt, 1000 fingers of 3 um (more width for the hvt threshold). kv_core then draws
    0.169 uA at ff, 85 C, 1.89 V (core_pd.sp).
36. **Leak through MP3B after C1.** What: 1.4 uA at ff, 85 C. Cause: the standard-Vt cascode
    MP3B at L = 0.15 um stood the supply (YB parked at VDDA, NG at VSSA). Fix: MP3A, MP3B and the
    diode MB4 are hvt.
37. **Replica fixture unlike the circuit.** What: sense_dc.sp wrote the output devices as
    W = 2 um, m = 1000 while kv_buf wrote W = 1000 um, nf = 500. Cause: the kit's narrow-width
    shift is taken from the instance W, not the finger width. Fix: one finger with m = 1000 in
    both, so the replicas match the array.
38. **71 mV pp ripple at 1.4 V (core_tran.sp, tt, with the switcher's current injected).**
    Cause: an output minimum of 0.25-0.5 mA and one follower left near the rail at 200 uA gave an
    inductive Zout of 4-5 ohm at 10 MHz. Fix: the built-in class-AB imbalance from 20 to 125 uA
    (output minimum 1.6 mA) and the follower current to 400 uA: 10.6 mV pp at tt, 14.1 at ss_hot.
39. **OTA C_C at 15 x 15 um.** The global crossover rose to 86-184 MHz at ff_cold, above a third
    of the local crossovers. Reverted.
40. **C_CP and C_CN at 15 x 15 um with wider followers.** The global loop gain crossed unity again
    near 600 MHz (-27 deg at ss_hot, 0.75 V open). Reverted.
41. **OTA R_Z at L = 4 um.** Its flat gain above the zero gave a second unity crossing at
    720-930 MHz (-18 deg at ss, -40 C). Fix: L = 2 um.
42. **Enable glitch to 1.55 V (C9).** Cause: the buffer's large current-source gates were charged
    by 10 uA alone (about 150 ns), so the OTA reached its rail first and the output devices
    opened. Fix: an 80 uA bias for those gates: 2.4-3.2 mV above 0.9 V at the locked corners
    (core_en.sp), 3.5-8.4 mV in the whole loop (wake bench).
43. **Single-finger replicas.** What: sense offset up to 1.57 mA referred to the output (seed 1).
    Fix: four separate one-finger replicas a side, the twins copying a quarter: 0.07-0.44 mA over
    seeds 1-10 at tt (sense_dc.sp).
44. **Sense mirrors shrunk 4x.** Gain error rose to 4-11%. Reverted.
45. **Sense bias raised 4x.** The offset then moved 1.5 mA with the ISNS voltage. Reverted.
46. **ISNS at 0.25 V read 6% low (R3).** Cause: channel-length modulation across the 0.5 V between
    the N mirror's diode and its output. Fix: low-voltage cascodes on both flip mirrors: 2.7%
    (ss_cold) and 4.2% (ff_cold) worst.
47. **Local margin 51 deg at ss, -40 C, 0.75 V open, after the current increase.** Fix: R_ZP and
    R_ZN at half a square: 63 deg.
48. **Global margin 23 deg at the crossing ss, 85 C, low resistors, 1.4 V into 20 ohm.** Cause:
    with the higher output minimum the class-AB node's pole (gm_MK / C_MI) rose to about 30 MHz.
    Fix: C_MI 2 pF (50.4 deg there). 2.5 pF gave 22 mV pp ripple at 1.4 V at ss_hot and 5 pF
    17.8 mV, because the pole then falls near 10 MHz.

## Current loop and power stage (C4, R6, R10, crossed corners)
49. **Damper switching in every dead time (C4).** What: VDDA and VSSA common mode -12/+7 mV at each
    edge, 19 mV pp (drv_feed.sp, tt, substrate open). Cause: the damper was enabled whenever both
    switches were off, so its 40 um gate swung four times a period and its charge returned through
    VSSP. Fix: the damper also needs sw_en low, and VSW reaches the zero-current comparator through
    20 kohm: 8.6 mV pp.
50. **Common mode through the substrate (C4).** What: 64 mV pp with 5 ohm between VSSA and VSSP
    (drv_feed.sp, tt). Cause: VSSP bounced about 160 mV pp with the driver and VSW charge through
    the VDDP decap's 3 ohm. Fix: kv_top's 1 nF NMOS decap across VDDP (item 31); in the whole loop
    with 30 ohm of substrate VSSA then moves 8.6 mV pp.
51. **Short PWM pulses (R6).** What: 0.6-1.5 ns pulses left the body diode on for up to 1.15 ns
    with the low-side gate at 0.32 V, and a first filter still left a 2.0 ns runt (drv_pulse.sp,
    tt). Fix: a C-element of PWM and PWM delayed by four inverters (L = 1.2 um): no unclean pulse
    at the four corners; duty is continuous to 0.93-0.96 and shorter pulses give a clean 100%.
52. **Clamp diode leaking in power-down (R10).** What: kv_integ drew 1.85 uA at ff, 85 C, 1.89 V
    (drv_pd.sp). Cause: the clamp gate was pulled to VDDA while the divider tap fell to 0, so the
    10 um lvt reference diode stood the supply. Fix: the gate is pulled to VSSA and the divider
    switch is hvt: 0.21 uA.
53. **High clamp inside the ramp at ff, 85 C, 1.71 V (crossings x_ff_hot_lv, x_ff_hot_rh).** What:
    0.949 V at 10 uA against a 0.989 V ramp top, leaking 15-23 uA at 0.95 V (integ_ac.sp). Cause:
    a VDDA-ratio reference under a soft lvt clamp. Fix: the tap at 29/44 instead of 27/44 of VDDA
    (+78 mV): 1.023 V against a 1.007 V top.
54. **Comparator range at ff, 85 C, 1.71 V, high resistors (crossing x_ff_hot_rh).** What: no
    output transition near 1.25 V (cmp_delay.sp). Cause: the native pair's threshold of -0.23 V put
    its sources above its gates and out of saturation near 1.15 V. Fix: the pair from 40 to 10 um:
    3.73 ns at 1.248 V, 2.89 ns worst inside the window.

## Layout of kv_core
55. **VDDA, VSSA and VPA shorted through the substrate.** Cause: the script loaded the previous
    run's kv_core.mag and drew over it. Fix: the script empties its output folder first.
56. **28 nets split in LVS.** Cause: Magic leaves `magscale 1 2` out of a .mag whose coordinates
    are all even, so the geometry read back at half scale. Fix: the script reads magscale.
57. **Common-centroid units wired to empty nets.** Cause: the pair procedure read the m column as
    the nets. Fix: column 5.
58. **Guard ring over the output fingers.** Cause: the middle row with the replicas is wider.
    Fix: the array is sized from the middle row.
59. **582 latch-up errors (LU.2, LU.3) in the 50 um wide arrays.** Cause: taps only at the ring.
    Fix: a tap strip across every array row.
60. **li.5, m1.5 and met3.6 errors at the ring corners and vias.** Fix: contacts off the corners,
    0.5 um met3 pads.
61. **Poly-contact slivers.** Cause: pads snapped corner by corner. Fix: snap the centre.
62. **LVS lost after circuit changes.** Cause: the device table trailed the leaf schematics. Fix:
    the table is updated with each change; `signoff extract signoff/kv_core.toml kv_core` checks it
    in seconds.
63. **xhrpoly width error on R_ZP and R_ZN.** What: Magic's DRC flagged 'xhrpoly resistor width
    < 0.35um' on res_high_po of W = 1 um, L = 0.5 um. Fix: drawn W = 2 um, L = 1 um in both views
    (the same half square).
64. **The extracted core too large for the whole-loop runs.** What: the first sign-off run with
    kv_core extracted by signoff was stopped after 8 minutes with none of its runs finished.
    Cause: every finger of the output arrays was its own instance, 3051 devices against the
    schematic's 185. Fix: the whole-loop benches and kv_core's own configuration simulate an
    extraction with parallel fingers merged (Magic's `ext2spice merge aggressive`,
    layout/kv_core_ext.tcl), which signoff matches to the schematic first; its Zout at 10 MHz
    agrees with the unmerged one within 0.1% (0.5743 against 0.5736 ohm at ss_hot).

## Crossed corners of kv_integ, step control, extracted mismatch
65. **Precharge 0.116 V high at ENV 0.3 V, ff at 85 C and 1.71 V (x_ff_hot_lv).** Cause: the lvt
    pair's threshold falls to 0.12 V there, so its source sat at 0.76 V; against the 0.69 V mirror
    diode the PN-side device had 64 mV across it and was in triode. Fix: a 240 um lvt mirror (0.48
    V). integ_ac.sp: 0.043 V (x_ff_hot_lv), 0.048 V (x_ff_hot_rh).
66. **Precharge follower gain error (-36 mV at PN 0.78 V).** Cause: the pair at L = 0.35 um gave a
    gain of about 6. Fix: L = 0.5 um.
67. **Precharge divider error with the supply (-52 mV at 1.71 V, ENV 1.4 V).** Cause: a passive
    divider's intercept scales with VDDA while the target's slope scales with 1/VDD. Fix: 7/19/6
    units; about 0.04 V remains, which no passive divider removes.
68. **Clamp leaking 2.95 and 4.78 uA inside the comparator's window at the ff, 85 C crossings.**
    Cause: a passive lvt follower turns on at 90-95 mV a decade at 85 C from a VDDA-ratio level.
    Fix: the high clamp as a current comparator (a 1x sensor of the reference diode against a 1 uA
    threshold drives the sink on VC): 140 and 232 nA at 0.95 V.
69. **The new clamp only 24 mV over the ramp top at x_ff_hot_lv.** Cause: the sensor has about 1 V
    across it against the diode's 0.2 V, so through DIBL it passes its 1 uA some 70 mV below NH.
    Fix: the tap at 30/44 of VDDA. Still open: at 1.71 V the clamp follows VDDA and the ramp top
    does not, so 557 nA flow at the very ramp top (1.007 V) at x_ff_hot_lv (an operating point
    run); the clamp rings at about 40 MHz for four cycles on a 60 uA step there (a transient of
    the block, no project deck).
70. **drv_pd.sp stopped on the mirror's old model name.** Fix: its leak lines follow the cell.
71. **The sequencer still mis-stepped at ff_cold with a 0.25 ns largest step (design-review C2).**
    benches/blocks/seq_step.sp (the sequencer alone through wake-up and power-down) was run with
    the clock moved against the step grid (delays 25, 25.06, 25.12, 25.18 ns) at 0.5 and 1 ns
    largest steps, each with and without the bench's step control. Without it, 5 of 8 runs
    mis-stepped at ff_cold and 1 of 8 at tt (none at ss_cold and ss_hot); an earlier set of the
    same deck without power-down mis-stepped 4 of 8 at ff_cold at 0.5 and 1 ns, and none of 4 at
    0.25 ns. Cause: ngspice cuts the step only at a source's breakpoints; the gated clock's edges
    come 0.1-0.5 ns after the clock pin's, where the step had grown back to 0.2 ns or more, and
    the flops' inner nodes hold too little charge for the truncation error to stop it. Fix: VSTEP
    in the bench environment, a source that drives nothing, with breakpoints every 0.25 ns over
    the first 1.5 ns of each clock edge; then the step may grow to 1 ns elsewhere. With it none of
    the 48 runs mis-stepped at any of the four corners. The deck is a sign-off row (seq_stepping).
72. **Ripple figure against the largest step, with the step control of 71.** The ripple deck at tt
    (scratch runs, extracted core of commit a1679f6): 11.16 mV pp at 0.25 ns without VSTEP (25,061
    time points, 593 s), 11.07 at 0.5 ns (18,744, 390 s), 11.30 at 1 ns (15,349, 320 s): the
    figure moves by 2% at most, so the decks take 1 ns. The levels deck at ss_hot on CI's netlists
    of commit 022c8e5 (extracted core): ripple at 1.4 V 19.05 mV pp at 1 ns (CI's run) and 18.76
    at 0.25 ns (a scratch run), at 0.3 V 8.47 and 8.42, tracking error 6.09 and 6.08 mV.
73. **Offset under mismatch twice the schematic's on the extracted core.** What: offset_mismatch
    3.3-45.4 mV over seeds 1-10 extracted against 4.9-19.7 mV on the schematic. Cause: the kit
    draws a transistor's mismatch with a spread over sqrt(l*w*mult); a merged extracted device
    (w of one finger, M fingers) drew one finger's spread for all M. Fix: layout/kv_core_ext.tcl
    sets mult to the finger count of every merged transistor: 5.1-22.1 mV over the same seeds
    (`signoff sim ... core_offset --samples 10`, tt, the same design).
74. **Ripple read while the current loop still settles.** What: in the levels deck at ss_hot the
    ripple at 0.9 and 1.4 V grew period by period through each level's last microsecond (0.9 V:
    11 to 19 mV pp; 1.4 V: 22 to 33 mV pp; a scratch run, commit f91bbef, extracted core). Cause:
    the switcher's current approaches the load from below after each step, and as the linear
    amplifier's DC share nears zero its class-AB output stage crosses over on every period. The
    ripple deck's window was checked against the steady state: a 9 us run of the same deck at
    ss_hot read 12.4 mV pp at 3.5-4.5 us, 15.5 at 5-6 us (the inductor's current passing the
    load, 98%) and 11.3-11.7 at 6-9 us, so the ripple row's figure is the settled one. The
    levels deck's 1.4 V figure (row ripple_high) is read 1-2 us after its step and stays open.

## Ripple at 1.4 V and the class-AB loop (design-review C10)
75. **Attempt 1 at the ripple at 1.4 V: more standing current.** The output minimum raised to 1.6
    mA and the follower current to 400 uA: whole-loop ripple at 1.4 V from 64 to 26.4 mV pp at
    ss_hot (CI's run of commit 69ef1d8, extracted core). Still over the 20 mV limit.
76. **Attempt 2: a lower closed-loop Zout at 10 MHz.** The OTA and dividers of commit ad21760 took
    core_zout.sp's 10 MHz Zout at 1.2-1.4 V, ss_hot from 0.78 to 0.49 ohm (schematic) but
    core_tran.sp's ripple at 1.4 V did not follow (14.6 to 15.3 mV pp schematic, 31.0 to 32.2
    extracted), and the whole-loop figure rose to 32.7 mV pp at ss_hot (a scratch levels run). Cause:
    the ripple's harmonics sit at 20-50 MHz, where the buffer's own class-AB loop acts.
77. **Attempt 3: the class-AB loop found and slowed.** What: the drawn core doubles the ripple at
    1.4 V, ss_hot (core_tran.sp 15 to 32 mV pp). Cause: kv_buf's class-AB loop (the minimum of the
    two output currents on MI drives the injection devices MK2 and MK3) crosses at 13 MHz with 21
    deg on the schematic and 15 deg with the extracted capacitances (a block deck breaking it at
    the MK gates); about 2.4 pF of wiring over the buffer's nets takes the margin down, and no
    single net or layout change removes it (all buffer nets at half their extracted capacitance
    still gave 21 mV pp). The stability bench never opened this loop: it now does (pm_ab_deg),
    and reads 11-12 deg at tt and ss_hot, so the row stability is open with ripple_high. Tried:
    injection gain 16 to 4, built-in imbalance 125 to 31 uA and CMI 2 to 4 pF: the loop at 4.6 MHz
    with 31 deg and core_tran.sp at 14.6 mV pp extracted, but buf_dc.sp's open-loop Zout at 10 MHz
    rose from 0.14 to 0.47 ohm and the global and local margins fell to 48 deg at x_ss_hot_rl, so
    it was not kept; a series resistor with CMI gave the class-AB loop 60 deg but left the global
    loop 38 deg at ss_hot.
78. **Attempt 4: the class-AB loop made fast and well damped.** The sense ratio of the minimum
    selector from 1/200 to 1/50 (about 32 uA in it), MK 4 um wide, CMI from 32 x 32 to 5 x 5 um
    (MI's pole from about 5 MHz to above 150 MHz), and asymmetric injection (1.25 on the PG side,
    0.75 on the NG side, built-in imbalances 37.5 and 22.5 uA). stab.sp on the schematic: class-AB
    loop 75.5 (tt), 79.4 (ss_cold), 70.6 (ss_hot), 77.3 deg (ff_cold), global and local loops at
    least 54 deg; core_tran.sp at 1.4 V, ss_hot, extracted: 16.5 mV pp (was 32.3); buf_dc.sp at
    ss_cold: open-loop Zout at 10 MHz 0.185 ohm (was 0.14), follower margin 394 mV (was 416);
    kv_core's quiescent current at tt 4.33 mA (was 3.93). Failures met on the way:
    - A fast loop (1/100, k 8, CMI at most 0.5 pF) crossed at 32-85 MHz with -10 to 35 deg and
      took the global loop to -18 to -32 deg at ss_hot, because its crossover fell on the global
      and local ones (35-55 MHz). Fix: lower loop gain, sense ratio and k together.
    - A slow, well-damped loop left the 10 MHz Zout at 0.38-0.43 ohm: the output stage's gain at
      10 MHz comes largely through this loop (VPA through CCN to NG, the NMOS current, the
      injection into YA, PG). Equal injection at 1/25-1/33 flattened the loop gain between 10 and
      40 MHz (22-46 deg with the extracted capacitances, global 38-49 deg at 1.4 V into 20 ohm,
      ss_hot). Fix: more injection on the PG side than on the NG side.
    - Open: with small imbalances the resting output current follows branch errors about 40 times
      (12.5 before), so three mismatch seeds gave 4.70-5.02 mA of quiescent current at tt; a
      narrower MP3A restores the follower margin but costs 0.6 mA.
79. **Enable kick after attempt 4.** What: VPA 77 mV over its level as the loop woke at ss_hot
    (wake deck, a scratch run of commit 03157bb; 85 mV in core_en.sp with the extracted core, 0 on
    the schematic). Cause: with the PG-side imbalance DA at 37.5 uA, PG falls for a few
    nanoseconds as the buffer is enabled and the output PMOS kicks VPA up; CMI and MK2 had no
    effect on it (85.0-85.1 mV over four variants). Fix: DA 62.5 uA (MN1A 105 um) with kA 1.625
    (MK3 6.5 um) to hold the resting current: core_en.sp extracted 0 mV at ss_hot and tt; whole
    loop glitch_wake 3.8 mV at ss_hot; stab.sp 49.1-58.8 deg at the four corners and both
    temperatures; buf_dc.sp at ss_cold open-loop Zout 0.142 ohm, follower margin 399 mV; kv_core
    4.56 mA at tt; and the ripple at 1.4 V, ss_hot, 19.2 mV pp in the levels deck (scratch runs).
    DA 50 uA left 33 mV; DA 62.5 uA with kA 2 or 2.5 took the class-AB loop to 47 and 32 deg.
80. **Block runs without the kit's compatibility mode.** What: kv_clkdet's trip time was 264 ns at
    tt in scripts/simblock.tcl and 307 ns in `signoff sim clkdet` on the same netlist. Cause:
    simblock ran ngspice without `set ngbehavior=hsa`, which signoff's runs set, so a device with
    nf > 1 was modelled as one wide device (its ten-finger mirror gave 15% more current). Every
    block figure in the design review up to here was run that way; the signoff rows were not. Fix:
    simblock writes the same .spiceinit into its run folder; with it the two agree to the last
    digit (250.43 ns at ff, 85 C, 1.71 V both ways).
81. **clkdet.sp, measures on an unsaved vector.** What: every measure of the first deck failed.
    Cause: the half-supply level came from v(vdda), which the deck did not save. Fix: saved.
82. **clkdet.sp, false-edge count always 0.** What: the count of LOST edges while CLK ran read 0
    however the window was set. Cause: `<` and `>` inside `let` are file redirections in ngspice's
    control language, so the window vector was never built (a stray file named 1010n showed it).
    Fix: `lt`, `gt` and `ge`; widening the window over the holds then counted 2.
83. **clkdet.sp, LOST's high level read 0 V at ss_cold.** What: the row missed with 12 x 12 um
    timing capacitors. Cause: the window opened at 3.4 us, before the 422 ns trip at ss_cold had
    happened. Fix: the window opens 600 ns (the trip limit) after the hold begins.
84. **kv_clkdet sized on the wrong basis.** What: 12 x 12 um capacitors gave 311 ns at tt in
    simblock but 362 ns in signoff's run. Cause: note 80. Fix: 11 x 11 um, sized on signoff's
    figures (307 ns at tt, 250-359 ns over the corners and the ff, 85 C, 1.71 V crossing).
85. **A held clock in the bench environment moved other decks' figures.** What: with the bench
    source BCK that holds CLK (benches/env.inc), wake's vpa_over_mv at tt went from 1.747 to
    2.081 mV on an otherwise equal netlist; every other figure of that run was unchanged. Cause:
    the extra node and branch change the matrix's round-off, which the switching loop amplifies
    (the time points agree to 0.1 ps up to 330 ns, then part). A `.if` around the two clock forms
    was tried and fails: any `.if` in a deck with the kit's models, even `.if (1)`, gives 45
    "Undefined parameter" errors. Fix: none; BCK stays, and the figures since carry it.
86. **make clockloss read the wrong output.** What: runs that passed were reported as failed.
    Cause: `signoff sim` prints its figures on one summary line, not as `name = number` lines.
    Fix: the target reads each run's post.log.
87. **Clock-loss VSW window opened too early.** What: vsw_min_v read -0.70 V at tt. Cause: the
    window opened at the hold and caught the last switching periods' dead-time diode swing. Fix:
    it opens at READY's fall; a test case tells the two windows apart.
88. **VSW at 2.18 V in a clock loss (open).** What: with CLK held low at ss_cold, VSW reached
    2.18 V for about 15 ns when the drain began (1.69 V at ss_hot; under 0.9 V at tt and
    ff_cold); the power-down rows allow 2.01 V. Cause: kv_ramp resets only on a CLK rise, so with
    CLK stopped the ramp sits at its top, PWM stays low and the low side stays on for the 330 ns
    before LOST, taking the inductor current from 51 to -15 mA; the drain then opens the low side
    at once into kv_drv's damper (about 140 ohm). Fix (not made): a ramp that also resets at a
    ceiling, so that PWM keeps switching until LOST; then pd and clockloss at every corner.
89. **kv_drv's damper carries the inductor through a clock loss (open).** What: -7.0 mA through the
    damper for the whole 2 us loss at tt (6.3 mW from VPA; VPA itself within 8.8 mV). Cause: DAMP
    stays on while sw_en is low, both switches are off and ls_on stays high through the loss.
    Fix (not made): a damper one-shot of about 200 ns (5 L/R is about 170 ns), then pd again.
90. **Model: the sequencer stuck at X.** What: la_en never rose in the model's first runs. Cause:
    the RTL's flops start at X in Icarus and EN rose after only two clock cycles. Fix: the
    model's testbench runs 4 us of CLK with EN low before its record starts.
91. **Model bench: ngspice's exit status lost.** What: the bench never finished. Cause: in
    `sh -c "exec ngspice ...; echo $?"` the exec replaced the shell, so the status was never
    written. Fix: a Tcl pipe, whose close returns ngspice's status.
92. **Model bench: a pipe refused.** What: Tcl's `open "|... >& file" r` failed with "standard
    output was redirected". Fix: the pipe is opened for writing.
93. **Model diverged at ss_hot.** What: VPA grew to about 1e11 V as la_en rose. Cause: an output-
    impedance kernel fitted on the amplifier's current and closed through the 20 ohm load ran away
    outside the fit's small signal. Fix: the kernel acts on the inductor current, and only R0 on
    the amplifier's current.
94. **Model: PWM stuck low at 1.1 V.** What: the switcher stopped for good. Cause: transport delays
    on events with unequal rise and fall delays let a late fall overtake an early rise after a
    short pulse. Fix: the comparator's and drivers' delays are kept inside the time step.
95. **Model fit: ramp start at -4.7 ns.** Cause: the line fit took samples of the reset drop. Fix:
    only samples after the bottom are used.
96. **Model fit: the wrong C_p in a test.** Cause: the spread that the fit minimises has more than
    one dip, and a golden search alone found the wrong one. Fix: a grid search first, then a
    golden search on a relative spread.
97. **Model bench: CPU time not reported.** Cause: `rusage totcputime` is no ngspice keyword and is
    silently ignored. Fix: each run's CPU time is taken with /usr/bin/time.
98. **Model bench: the planted ramp fault stopped the fit.** What: with kv_ramp's capacitor doubled
    (tests/faults/ramp_cap.patch) the model bench failed at tt ("RAMP never crosses VC"). Cause:
    the comparator's fit held VC at 0.6 V, above the top of a ramp of half its amplitude. Fix: VC
    at 0.45 V, inside both; the fitted ramp then moved from 0.659 to 0.340 V pp under the fault,
    and the model still agreed with the transistors within 8.1%.
99. **Model: the clock-loss timer unlike kv_clkdet's.** What: the model's timer ran from CLK's
    rise only, with a fixed 300 ns, and ran without bias. Fix: retriggered by either edge, off
    while bias_en is low, t_lost fitted from kv_clkdet's own bench at the corner (307 ns at tt).
100. **Whole-loop figures move between equal builds.** What: two CI runs of the same circuits
    (commits 3a81075 and 79203db, which differ only in the model bench) gave ripple at tt 10.13
    and 10.21 mV pp, ripple at 1.4 V at ss_hot 19.04 and 19.13 mV pp, efficiency at tt 85.46 and
    85.55%. Cause: Magic writes kv_core's extracted capacitors in a different order on each build
    (the same 1352 capacitors and values, sorted), so the matrix's round-off differs, and the
    switching loop amplifies it. Fix: none yet; a row's margin must cover about 1% of run-to-run
    spread, which ripple at 1.4 V (19.13 of 20 mV pp) barely does.
101. **Logic bench: VSW checks failed on the model.** What: the first bench around the model
    counted five failures, VSW at -0.62 and 2.42 V through each drain and clock loss. Cause: the
    model has no switching-node capacitance, so a dead time swings VSW a whole body diode past the
    rail, which the transistors do not (pd rows: -0.04 to 0.95 V). Fix: the logic bench judges the
    sequence and VPA only; VSW stays with the transistors' rows.
102. **Logic bench: six minutes a run.** What: 52 us of model time at the ripple bench's 20 ps
    step took 356 s in Icarus. Fix: the logic bench steps the model at 0.1 ns (79 s, the same 0
    failures); the ripple comparison keeps 20 ps.
103. **Planted ramp fault: a size the kit ignores.** What: the first patch set C_R's MF to 2 and
    ramp.sp at tt read 0.698 V pp, as without it. Cause: the kit's cap_mim_m3_1 subcircuit takes
    mult, not MF, so MF changes nothing in ngspice. Fix: the fault enters C_R as 26 x 52 um (0.353 V
    pp at tt).
104. **A kv_integ fault not caught.** What: the high clamp's sensor at four times its reference
    (W 40 um) raised the clamp's leak at 0.95 V only to 536 nA at ff, 85 C, 1.71 V (limit 1000 nA,
    143.6 nA without it). Fix: not used as a planted fault; the second circuit fault is in
    kv_clkdet, where its row catches it at every corner.
105. **kv_core's rail joints drawn as single cuts.** What: every row's rail track met its spine
    through one via3 cut (0.48 mA in the tech LEF), as did each plate link, and the output arrays
    left out the buses beside the sense replicas. At the schematic's worst operating points (ENV
    1.4 V sourcing 70 mA, 0.3 V sinking 60 mA, 0.9 V with the 45 mA load from a bench source; tt,
    ff_cold and ss_hot) the VDDA plate link carries 3.13 mA, a buffer row's link 1.63 mA, and the
    drain buses next to the replicas would have carried about a fifth of the 73 mA each. Cause:
    the joints were drawn for a few mA without a current table. Fix: layout/currents.tcl holds
    each joint's worst current, the layout sizes each via array, riser count, spine, plate link,
    bus and met5 strap at 1.5 times it, source buses stand beside the replicas with a drain bus
    under them, and tests/layout_em.test counts the cuts in the GDS against the table.

## Resting current and headroom of kv_buf (design-review D4, D5)
106. **core_rest.sp read every margin as cut off.** What: the first deck printed 1000 mV for every
    device. Cause: after a transient, `@m...[id]` returns the device current at every time point,
    so the cut-off test compared a vector. Fix: the deck takes the last point. The kit's models
    also give vds and vdsat of a PMOS positive, so the margin is vds - |vdsat| for both types.
107. **Class-AB sensors read 20% low (D4).** What: kv_core drew 4.76 mA at tt, 0.9 V, no load, with
    the sensors at 49 and 44 uA against 62 and 56 uA for the output currents (core_rest.sp,
    schematic). Cause: MLP (4/0.35) ran at 5x MPD's current density, so its larger Vsg held MSP's
    drain 0.26 V above VPA; MLN had 22 mV across it under the standard-Vt PMOS diode MDP (Vsg
    1.15 V, DN at 0.65 V), in triode. Fix: MLP 10/0.35 and MLN 2.4/0.15, at the level shifters' density for the
    24 uA they carry at rest; MDN/MDN2 lvt 32/0.5 and MDP/MDP2/MDP3 lvt 48/0.5, so that the
    diodes leave the cascodes at least 130 mV at every corner.
108. **Sinks and injection devices in triode at ff, 85 C, 1.71 V (D4).** What: MN1A/B at 29 and 19
    mV, MK2 -112 mV, MQ2 -121 mV (core_rest.sp, schematic, x_ff_hot_lv). Cause: XA and XB at
    0.135 V under VBNC, YA 0.3 V under VDDA. Fix: MB6 1.5 um long (XA, XB about 0.3 V), MB4 0.6 um,
    MK, MK2 and MK3 twice as wide, MQ and MQ2 80 um, MP3A/B 50 um. MB4 at 1 um put MP3A at 7 mV.
109. **Ripple at 1.4 V over its limit once the sensors read right (D4).** What: with 106-108 and
    the imbalances DA = 62.5 and DB = -7.5 uA, kv_core drew 3.38 mA at tt and the levels deck at
    ss_hot read ripple_high 29.99 mV pp (19.13 before). Cause: the output's resting current fell
    from about 2.9 to 1.1 mA, and the wider class-AB devices slow the loop that carries the ripple
    at 20-50 MHz. core_tran.sp at 1.4 V, ss_hot, with the extracted core read 14.5 mV pp before
    and 20.1 after; on it a larger DA bought back more than the same current through DB (at 1.6 mA
    of output current, 16.4 mV pp with DA 62.5 uA, 14.2 with 112.5 uA). Tried: DA = 162.5 uA (MN1A
    145 um) and DB = -85 uA (MP1B 92 um), 12.7 mV pp in core_tran.sp and kv_core 4.09 mA at tt
    (3.58-4.75 mA over seeds 1-10) and the idle deck 10.12 mW at tt, but the levels deck read
    22.02 mV pp at ss_hot (kv_core extracted), so core_tran.sp does not rank these variants as
    the whole loop does. Not kept (see 111).
110. **Rail switches in series with the followers (D5, not kept).** What: an NMOS switch in each
    PMOS follower's drain and a PMOS switch in each NMOS follower's drain, gated by IN. Lvt
    switches starved the PMOS follower at 0.9 V (15.6 uA at a gate-source voltage of 0.57 V, the
    follower in triode) and left both followers off at 0.8 V at ss_cold (buf_dc.sp: Zout 4.8 ohm).
    Standard-Vt switches gated by VINN and VINP turned the PMOS follower on from 0.4 V at ff, 85 C,
    1.71 V (45 uA, -126 mV) and latched VPA at 0.94 V at ss_cold. Cause: the followers' own drain
    nodes sit within one threshold of IN, so a switch gated from IN has no clean threshold across
    corners. Open: in the kept circuit the PMOS followers carry 66 uA at -26.8 mV at 0.3 V at ff,
    85 C, 1.71 V (buf_dc.sp), and the OTA's input pair has 23 and 45 mV at 0.15 V there
    (core_rest.sp), which the OTA or the dividers must give. The circuit of 109 cut the followers
    at 0.3 V but left them at -88.5 mV with 81 uA at 0.4 V.
111. **D4 and D5 left open.** The sensor and headroom fixes of 107 and 108 lower the output's resting
    current, and every variant tried took ripple_high over 20 mV pp in the levels deck, so kv_buf
    and its layout rows are back at their sizes before 107. The resting current and margins of the
    kept circuit are core_rest.sp's: 4.76 mA at tt (3.77-5.57 mA over seeds 1-10), MLN -172 mV and
    MLP 12 mV at tt, MN1A/B 29 and 19 mV, MK2 -112 and MQ2 -121 mV at ff, 85 C, 1.71 V (schematic).
112. **kv_sense's drain-regulation loops oscillate (design-review D1).** What: with the loops
    broken at the error amplifiers' inputs (benches/blocks/sense_loop.sp, schematic, every loop of
    the amplifier closed), the NMOS side's loop had -45 deg of phase margin at 0.9 V sourcing at
    tt (crossover 53 MHz) and the PMOS side's -20 deg at 0.9 V sinking; 0.3, 0.9 and 1.4 V
    sourcing and sinking at all four corners gave -46 to +75 deg. sense_kick.sp (kv_core
    schematic, 0.9 V into 20 ohm, 45 mA from a bench source) found DN in a limit cycle of 311 to
    404 mV pp and ISNS 5.8 to 6.2 uA pp at the four corners, already before the kick. Cause: the
    loop's side with idle replicas carries only I_b and its replicas' 2 uA, about 18 uA, and the
    9 x 9 um Miller capacitor put the crossover at 46 to 81 MHz (0.9 V), above the sink's own poles.
    Fix: see 113 to 115; the loops then kept at least 72 deg and 10.9 dB at every point.
113. **A larger Miller capacitor alone left 3 dB of gain margin.** What: CCP and CCN at 20 x 20 um
    gave 46 deg but 3.2 dB at tt (sense_loop.sp, schematic). Cause: the right-half-plane zero of
    the Miller capacitor, g_m/C_C of an 18 uA sink, sat near 50 MHz. A nulling resistor moved it,
    but a resistor above about 4 kohm made a pole with the sink's gate (about 1 pF with its twin's
    at tt) and a floor of g_m1 R_z in the loop gain. Fix: 18 x 18 um with 8 squares of res_high_po
    (about 2.7 kohm).
114. **The sink and source cascodes' pole.** What: with the nulling resistor the gain margin stayed
    at 3.5 to 4.8 dB (tt). Cause: the cascodes at L = 0.5 um (320 um on the NMOS side's source) load
    their source nodes with 160 um2 of gate against 1/g_m of a few kohm, a pole near 60 MHz inside
    the Miller loop. Fix: cascodes and their twins at L = 0.3 um with W/L unchanged. At L = 0.15
    um the sink's and the twin's drain-source voltages differed by 24 mV at 200 uA (5 mV at L =
    0.5, 7 mV at 0.3, operating point at ss_cold), which would have cost DC accuracy.
115. **Cascode compensation at the fold node failed.** What: the Miller capacitors taken from the
    replica drains to the error amplifiers' fold nodes (F2P, F2N) gave crossovers up to 150 MHz
    and -44 deg at tt (sense_loop.sp, schematic). Cause: the folded cascodes carry 7.5 uA, so the
    fold node is no low impedance. Fix: not used; plain Miller capacitors with nulling resistors,
    and I_b raised from 10 to 30 uA so that the idle side's sink is three times faster. I_b
    costs 46 uA more from VDDA (sense_dc.sp at ss_cold, 182 against 136 uA).
116. **The 30 uA I_b moved kv_sense's offset.** What: with I_b at three times 10 uA (the P path's
    source at 3 x 9.4 um), sense_dc.sp (schematic) read an offset of -0.60 to -1.05 mA at ff_cold
    (0.19 mA before) and +0.01 to -0.40 mA at ss_cold (0.14 mA before), over VPA 0.3 to 1.4 V.
    Cause: the two paths' I_b come from different mirrors (a PMOS copy into DP, a PMOS then NMOS
    copy out of DN) whose difference moves with the corner and the supply, and it scales with I_b.
    Fix: the source into DP at 31.6 um, which centres the offset between the two corners (+0.13 to
    +0.60 mA at ss_cold, -0.15 to -0.63 mA at ff_cold). The offset still takes more of the 1 mA
    budget than before, and the raw error at ff_cold is 5.0% (4.1% before), so an I_b derived alike
    for both paths is open.
117. **Sense replicas and class-AB sensors in diffusion islands (design review D6).** What: each
    replica, and each finger of MSP and MSN, was a one-finger cell with a 0.73 um diffusion
    (sa = sb = 0.29 um), while the output fingers share 48 um diffusions, and every netlist ran
    with sa = sb = 0, which turns the kit's stress model off. With the drawn values in the
    schematic (scratch runs of sense_dc.sp with the islands' sa = sb = 0.29 um on the replicas and
    sensors and the array's 8.57 um on the output devices) the gain error was 241% at ss_cold and
    213% at ff_cold, and the offset 4.74 and 3.73 mA referred to i_a. Cause: the kit's xschem
    symbols write sa=0 sb=0 sd=0, so the islands simulated like array fingers. Fix: the replicas
    and sensors are fingers at the centre of the middle row of their output array, in its
    diffusion, and the schematics and the extraction carry the drawn sa, sb and sd;
    tests/layout_diff.test requires each replica and sensor to share its row's diffusion.
118. **Sense gain with the drawn stress, ss_cold.** What: with the replicas in the array's
    diffusion and the drawn stress in the netlists, sense_dc.sp (schematic, the fixture's output
    devices given the array's sa = sb = 8.57 um in a scratch copy of the deck) read a gain error
    of 5.31% at ss_cold (limit 5%, 2.72% with sa = sb = 0) and 4.34% at ff_cold; the offset stayed
    at 0.09 and 0.24 mA. Cause: a finger at the middle of a row sees less stress than the array's
    mean finger, because the fingers near each row's ends dominate the mean 1/(sa + L/2): the
    replicas' sa is about 30 um against the array's equivalent 8.57 um. In one-finger operating
    points (scratch deck) a replica carried 0.93 to 0.99 of an array finger's mean current (hvt
    PMOS, Vsg 1.0 to 1.6 V) and 1.00 to 1.04 (NMOS). Fix: none yet. Four dummy fingers at each
    end of every row would raise the array's equivalent sa to about 15 um (arithmetic on the drawn
    geometry, not simulated).
119. **Planted replica fault hidden by an extra finger.** What: the first cut of the shared
    diffusion drew a net with an odd finger count with one finger more, since a drain strip serves
    the two fingers beside it. With replica_drain planted, the layout then had 1002 output fingers
    and four DP fingers, and LVS passed (`signoff run signoff/kv_core.toml --only faults`: no item
    of lvs went from pass to fail). Fix: counts are kept exact, and an odd finger ends a piece of
    the middle row's diffusion, so the fault draws three DP fingers and LVS refuses it again.
120. **The stability row passed a dead amplifier (design-review D3).** What: benches/stab.sp started
    its worst margin at 180 deg and printed it whatever the count of crossings, so the deck with
    LA_EN held low printed pm_deg = 180; no gain margin was printed at all. Fix: each loop's gain
    margin printed (interpolated in phase between the sweep's points), pm_deg and gm_db printed
    only when the global loop crossed unity at all 46 points, and each kind's worst only where it
    crossed at all. tests/stab.test runs the deck with LA_EN low (tt, schematic) and requires no
    margin and no crossover.
121. **The extracted core's class-AB and global loops at 43 deg (design-review D2).** What: with the
    loop taps drawn as ports, stab.sp on the extracted core gave 42.2 deg (global) and 43.3 deg
    (class-AB) at ss_hot, 85 C, 1.4 V into 20 ohm, and 5.1 dB of gain margin at tt, 85 C (scratch
    one-point runs of stab.sp through signoff sim; the schematic had given 53-61 deg). Cause: the
    class-AB loop crosses at 39 MHz, beside the global loop's 43 MHz, so each sees the other's
    closed-loop peak; with the class-AB loop opened for ac only, the global loop had 65 deg and
    9.8 dB there. MI carries about 75 fF of wiring on the extracted core besides its 50 fF pad.
    Fix: the pad CMI removed (46.4 and 46.9 deg at that point, 45.9 deg worst over the sweep at
    ss_hot, 85 C with kv_sense's new loops). Tried for the gain margin and not kept: the
    selector's mirrors at half width (class-AB 59.8 deg and 7.7 dB, global 49.1 deg and 7.7 dB,
    but kv_core's resting current rose from 4.75 to 5.58 mA at tt, schematic); the NMOS side's
    mirror into MI at half its ratio (class-AB 78.5 deg and 14.5 dB, global 58.0 deg and 8.5 dB,
    with the DC balance of the selector moved). Open: the gain-margin row (10 dB).
122. **ENV's input resistance under its 10 kohm at ff_cold (design-review D15).** What: 9.07 kohm
    at ff_cold and 10.92 kohm at tt (benches/env_in.sp, schematic block runs); in power-down the
    dividers drew 128 uA (tt) to 153 uA (ff_cold) from the envelope source at 1.4 V. Cause: 2 x
    5.4 kohm of res_high_po at its low corner. Fix: both dividers at L = 76 um and their lead
    capacitors at 30 x 30 um, so the lead's zero stays near 14 MHz: 10.42 kohm and 134 uA at
    ff_cold; the power-down current is stated in the datasheet.
123. **The power-down deck mis-stepped at ff_cold, 85 C (design-review D25).** What: in CI's
    clean-clone run of commit de33245, pd at ff_cold, 85 C reported la_en 2.01 clock periods after
    bias_en instead of 3, so the power-down rows had no value there. The operating point had put
    bias_q high at power-up; the first gated edge cleared it and the clock gate then closed on the
    output flops alone, leaving en_s1, lost_q and the counter at their power-up values, so the first
    wake counted from a wrong state. Fix: in power-down the gate stays open until en_s1, lost_q and
    the counter are clear as well (rtl/kv_seq.sv). The logic bench (174 checks) and the reset test
    over every power-up state pass, seq_step at ff_cold and the flow's slack (0.141 ns) are met, and
    pd at ff_cold, 85 C, rerun alone (signoff sim) on the mended netlist, met every power-down row
    (0.373 uA, VSW -0.026 to 0.934 V, VPA 3.8 mV over its level).

## kv_core's layout wired explicitly (design-review D8)
124. **The layout script stopped at its first device.** What: after the device table was replaced
    by the netlist reader, `make layout` ended with "can't set ::cells(kv_res_high_po_4_76_0):
    variable isn't array". Cause: the script kept the subcircuits it had read in a global named
    cells, the array in which kit_cell keeps the kit devices already drawn. Fix: the subcircuits
    are held in netlists. The rebuilt GDS then equalled the one before the change on every layer
    (KLayout XOR, labels included), and its extraction had the same elements.
## Gain margin of the linear amplifier on the extracted core (design-review D2)
125. **The NMOS side's injection halved did not move the class-AB loop.** What: with MK2 at 1.5 um
    (kB 0.375) the class-AB loop still crossed at 40 MHz at 1.4 V into 20 ohm and the worst gain
    margin stayed at 5.7 dB at ss_hot, 85 C (scratch runs of stab.sp cut to 0.75, 1.2 and 1.4 V,
    extracted core). Cause: into a sourcing load the NMOS output carries the minimum, but the loop
    closes through the PG side (MK3, MQ and MQ2 into YA), where the large PMOS current moves VPA.
    Fix: none on this side, MK2 stays at 3 um.
126. **kA halved alone raised the resting current.** What: MK3 at 3.25 um (kA 0.81) took the
    class-AB loop to 28-32 MHz with 73 deg and the gain margin from 6.3 to 8.4 dB (ss_hot, 85 C)
    and from 5.3 to 7.5 dB (tt, 85 C), but with C_C at 30 x 30 um kv_core drew 7.21 mA at tt
    (core_rest.sp through a scratch configuration, extracted). At 1.6 um the class-AB loop no longer
    crossed unity at 1.4 V, so it no longer held the bias. Cause: the set point follows DA/kA, and
    the loop gain at a given resting current follows DA as well. Fix: DA and kA lowered together
    (127).
127. **The global loop's own gain margin at 1.4 V into 20 ohm.** What: with the class-AB loop opened
    for ac only (MK3 at 1.6 um), the global loop still had only 9.6 dB at tt and 10.2 dB at ss_hot,
    85 C (a one-point deck at 1.4 V into 20 ohm, extracted core). Its phase fell from -111 deg at
    its 32 MHz crossover to -180 deg near 90 MHz. Cause: at 1.4 V into 20 ohm the output PMOS is in
    triode, the local loops cross at 55-70 MHz, and the buffer's closed-loop pole sits just above
    the global crossover, so separating the class-AB loop alone could not reach 10 dB. C_C at 18 x
    18 um made the local loops faster but less damped and cost 0.7 dB. Larger C_C helped. With kA
    unchanged, 30 x 30 um gave 9.0 and 7.7 dB and 34 x 34 um gave 10.6 and 9.0 dB (ss_hot and tt, 85
    C, the cut-down deck). With DA 50 uA and kA 1.3, 34 x 34 um gave 11.4 and 9.6 dB. The candidate
    was C_C (CCP, CCN) 38 x 38 um, DA 50 uA (MN1A 100 um) with kA 1.3 (MK3 5.2 um), committed and
    then reverted (128). The whole sweep of stab.sp (extracted core, signoff sim) gave the figures
    below.

    | corner, temperature | pm_deg | gm_db | global fc (MHz) | class-AB fc (MHz) | sense_gm_db |
    |---|---|---|---|---|---|
    | ss, 85 C | 52.2 | 12.78 | 28.5-48.6 | 8.8-20.5 | 9.85 |
    | tt, 85 C | 53.9 | 10.79 | 29.8-48.5 | 9.6-23.6 | 9.06 |
    | ff_cold, 85 C | 61.9 | 10.83 | 28.5-47.8 | 7.2-25.1 | 8.46 |
    | tt, -40 C | 61.7 | 12.57 | 38.5-69.5 | 12.7-26.9 | 9.65 |
    | ss, -40 C | 63.4 | 13.49 | 36.7-55.1 | 11.0-23.4 | 10.60 |

    ss_cold and ss_hot are the same corner at a given temperature, so ss, 85 C covers both. ff_cold,
    -40 C was not run. MN1A was drawn as 21 fingers of 4.76 um in the 85 C runs and as 20 of 5 um
    in the -40 C runs. CI's run of commit de33245 gave 47.5 deg and 5.67-9.52 dB over the eight
    points. The class-AB loop crosses at least 1.31 times below the global loop at each level, not
    the clear factor planned, with 81 deg or more. The levels deck at ss_hot (signoff sim) read
    ripple_mvpp_3 19.25 mV pp (18.8 in CI's run), ripple_mvpp_1 8.46, ripple_mvpp_2 10.01, err_mv
    5.39 mV and sw_share_pct 94.55%. The idle deck read 11.92 mW at tt (11.81 in CI's run), and
    core_rest.sp 5.05 mA at tt (scratch run). The core grew to about 287 x 547 um.
128. **The larger C_C kicks VPA as the buffer wakes (candidate of 127 not kept).** What: with the
    candidate the wake deck at ss_hot read vpa_over_mv 182.2 mV (row glitch_wake, at most 50 mV;
    21.0 mV at ss_hot in CI's run of commit de33245). core_en.sp on the extracted core at ss_hot (a scratch
    configuration) read 184.4 mV with the candidate, 176.8 mV with C_C 38 x 38 um and DA, kA as
    before, 158.0 mV with C_C 30 x 30 um, DA 50 uA and kA 1.3, and 32.7 mV with the sizes before.
    Cause: the kick follows C_C, not DA. How the larger Miller capacitors let PG fall at enable was
    not found. Fix: not found, so kv_buf and its layout rows are back at their sizes before 127. The
    gain-margin row stays open until the larger C_C can be woken without the kick.
129. **kv_sense's gain margin on the extracted core.** What: in CI's clean-clone run of commit
    de33245 the drain-regulation loops kept 51.9-70.9 deg but only 8.35 (ff_cold, 85 C) to 10.57 dB
    of gain margin, 6 of 8 points under 10 dB, against 10.9-11.4 dB on the schematic. The worst
    points are the NMOS side's loop while the amplifier sources (its replicas idle) at 0.9 and
    1.4 V. Cause: no single pole. In a sense-only copy of the stability deck at ff_cold, 85 C, 0.9 V
    sourcing (8.99 dB extracted, 11.63 dB schematic), the extracted T lags the schematic's by about
    20 deg at 20 MHz and 60 deg at 60 MHz. With every extracted capacitor deleted from a scratch
    copy of the extracted netlist the point gave 11.9 dB, and deleting one net's capacitors at a
    time gained 0.3-0.9 dB each. The largest were the source's cascode node (123 fF), the replica
    drain SDN (187 fF), the fold nodes F1N, F2N, B1N and B2N, the mirror gate M1N (50-80 fF each)
    and the PMOS pair's well (92 fF). Tried in the same scratch copy and not kept: RZN at 10 and 13
    squares (9.1 and 9.0 dB), the fold sources at twice their current (11.1 dB at a 15.3 MHz
    crossover) and CCN at 21 x 21 um (11.2 dB at 13.6 MHz, which needs a larger MIM). The last two
    did no better than a lower crossover alone. Fix: the NMOS pairs' tails MNTP and MNTN at 1.0/2 um
    (2.5 uA), so the crossover falls from 17.7 to 12.8 MHz at that point. On the extracted core the
    sense-only deck then gave 11.36 dB and 63.2 deg worst over the eight points (ff_cold, 85 C,
    1.4 V sourcing), with crossovers of 4.4-16.2 MHz. sense_kick met its rows at the four corners,
    and levels at ss_hot (signoff sim) read 18.81 mV pp of ripple at 1.4 V, as before.
130. **kv_sense's DC gain error over 5%.** What: sense_dc.sp (schematic block runs) read a gain
    error of 5.53% at ss_cold and 5.47% at ff_cold, with offsets of 0.56 and 0.68 mA. A scratch copy
    that prints each side at +-8, +-20 and +-60 mA showed the P side reading 3.4-5.4% low at ss_cold
    and 1.8-4.5% low at ff_cold. The N side read 1.8% high at most. Cause: the PMOS replicas' drawn
    stress (failure note 118). Fix: the P side's twin MTP and its cascode MTPC 4% wider (41.6 and
    25 um), and MIBP at 30.4 um to keep the twin's share of I_b. The P side then read -1.8 to +0.4%
    at ss_cold and -0.9 to +2.0% at ff_cold in the scratch copy, and sense_dc.sp (schematic block
    runs) gave a gain error of 2.79% at ss_cold and 4.28% at ff_cold, both worst with ISNS at
    0.25 V. The offset moved by +0.15 mA at ss_cold and +0.10 mA at ff_cold (0.70 and 0.58 mA
    worst), and the 10 MHz error rose from 3.41 to 4.37% at ss_cold and from 2.30 to 3.46% at
    ff_cold with the lower crossover of note 129. The trim follows the arrays' stress and must be
    redone if the output arrays get dummy fingers. It also raises ISNS at 10 MHz: the model bench's
    fit at tt (signoff sim, kv_core extracted) gave N = 930, against 941 in CI's run of de33245, so
    the sense ratio at 10 MHz is further from 1000.
131. **The rail-joint currents went stale with kv_sense's new tails.** What: after kv_sense's change of
    notes 129 and 130 was merged, tests/em_table.test failed: six joints of layout/currents.tcl
    differed from a fresh run of core_em.sp (sns_p1.VDDA 0.230 against 0.225 mA, the largest).
    Cause: the table is written by hand with `make currents`, and no step ran it after the change.
    Fix: `make currents` and the layout rebuilt; tests/layout_em.test passes on the new table, and
    the test now guards the table in CI.

## Sequencer step control in the whole loop (design-review C2)
132. **A flop of the sequencer flipped with its clock low.** What: in a clean-clone CI run of commit
    23b4e96, eff at tt (the whole macro, kv_core extracted, the other blocks schematic) gave no
    value because int_pre rose three times after EN. The sign-off run's own deck and netlists, rerun
    outside signoff with the sequencer's nodes saved, showed sw_q's flop (sky130_fd_sc_hd__dfxtp_1)
    flip its slave latch 1.28 us after READY, inside one 0.23 ns step (3.50933 to 3.50956 us). The
    latch's inner nodes went from 1.80 to 0.30 V and from 0 to 1.36 V while the gated clock stayed
    at 0 V and D at 1.80 V, and VDDA's decoupled node vdda_d moved by under 2 mV (VDDA and VSSA
    themselves were not saved). READY and sw_en fell, and the sequence went back to the precharge.
    The same deck with only chgtol at 1e-15 (18,874 time points against 13,485), or only the largest
    step at 0.5 ns (19,660), stepped right and gave 85.89% at tt, as CI's run of 66172f6 did
    (scratch runs, same view). CI's clean-clone runs of 66172f6 and 282c037, the same circuits,
    stepped right at 3e-15. Magic's extraction lists the capacitors in another order on each build
    (two builds of 23b4e96 here differed), which is taken to be what changed the steps (note 33); it
    was not isolated. Cause, inferred and not traced inside ngspice: the latch's inner nodes carry a
    few fF with no wire load, so a jump of the Newton solution to the latch's other state moves less
    charge than the step's error check allows at 3e-15. Fix: chgtol 1e-15 in the bench environment
    and in seq_step.sp. CI's clean-clone run of 2f291a4 then stepped right in every whole-loop run
    (eff at tt 85.88%).
