# Design review: the project's table

The plan was reviewed before any circuit (twelve findings, R1-R12, in the design review of the
plan), and a second review of the plan added two cases (S1, S2). Each finding needs a run in this
project that shows it handled; this table names the run, its figure and its status. Every figure
here is from the schematic (no block is drawn yet). Block benches are in benches/blocks/ and run
with `tclsh scripts/simblock.tcl DECK CORNER` (the kit's device corner, its temperature and supply;
not signoff's resistor and capacitor corners); whole-loop figures come from
`signoff sim signoff/kabvolt.toml BENCH --corner C` or from CI's `signoff run`, named as such.
The block figures were recorded from the designers' runs of those decks during this issue, each on
the block as it stood then (the row says where a later change may have moved a figure);
`make blocks` reruns all of them, and was not run on the final design in this issue. The
whole-loop figures are from CI's `signoff run` on a clean clone (README, "Results").

| finding | run | figure | status |
|---|---|---|---|
| R1 | benches/blocks/core_zout.sp at ss_hot (simblock); ripple row at ss_hot (`signoff run`) | closed-loop Zout 0.205 ohm at 10 MHz, 0.98 ohm peak to 50 MHz (limits 1.2, 2.5); global crossover 13-26 MHz over the stability sweep at tt (planned >= 30 MHz at ss_hot: not met); ripple at ss_hot 12.27 mV pp (row ripple, limit 20; 13.76-17.59 mV pp at the other corners, stretch 10 missed: edge spikes, failures item 31) | open: the crossover is below the plan; the ripple row holds |
| R2 | benches/blocks/buf_dc.sp at ss_cold (simblock, on the first cut of kv_buf, before the stability fixes) | open-loop Zout(10 MHz) 0.12-0.6 ohm over 0.3-1.4 V except 3.2-4.8 ohm at 0.75-0.8 V; PMOS follower 143 uA at 0.75 V, NMOS follower 16 uA at 1.05 V (hand-over at about 1.03 V); the 1.4 V point did not converge | open: the hand-over edge sits inside 0.75-1.05 V at the top, and the deck needs a rerun on the present kv_buf |
| R3 | benches/blocks/sense_dc.sp at tt, ss_cold, ff_cold (simblock) | gain error <= 1.9% (ISNS at 0.6 V) and <= 2.3% (0.95 V), 6.0-6.2% at 0.25 V; systematic offset 0.77-0.87 mA referred to i_a; 10 MHz within 1.5% and 2.1 deg; no mismatch run | open: 5% missed with ISNS at 0.25 V; the 3-sigma offset is not run |
| R4 | benches/blocks/cmp_delay.sp at ss_cold, ff_cold; benches/blocks/integ_ac.sp at the four corners (simblock); levels row | comparator delay 2.09 ns (ss_cold), 1.97 ns (ff_cold), the same at VC 0.15, 0.6, 1.05 V (native NMOS pair); C_I 52.7 pF MIM, R_z 12 kohm: zero 273-290 kHz, crossover 0.93-1.04 MHz, margin 65 deg (the plan's plant, no PWM delay); levels error 5.5-7.9 mV and share 98.7-100% at tt, ss_cold, ss_hot (ff_cold: no figure, the run timed out at 25 minutes; an earlier run read 6.7 mV and a share of 81.1%) | handled at block level; the high clamp leaks 2.3-8.4 uA into VC (failures, item 6) |
| R5 | benches/noise.sp (`signoff run`, every corner) | 94.8 (ff_cold), 98.4 (ss_cold), 117.1 (tt), 134.3 (ss_hot) uV rms (.noise estimate; VPA and the output current printed, the figure refused off 0.9 V +- 20 mV) | met on the schematic |
| R6 | benches/blocks/drv_ron.sp at ss_hot (simblock); levels at 1.4 V | R_on 0.637 ohm (high side, 8 mm hvt PMOS), 0.379 ohm (low side, 3 mm NMOS); dead time 1.96 / 1.88 ns (1.12-1.99 ns over the corners) | handled for R_on and dead time; pulses of 0.6-1.1 ns are not dropped cleanly (body diode for 2-3 ns): open |
| R7 | benches/blocks/drv_drain.sp at tt, ss_hot, ff_cold (simblock); pd bench (EN falls at 0.9 V into 20 ohm) | low side opened at -6.8 to -4.2 mA; VSW within -0.06 and 1.40 V from 1.4 V and 0.9 V; in the whole loop VSW within -0.023 to 0.934 V at 85 C (rows pd_vsw_low, pd_vsw_high, where the run measured) | handled at block level and from 0.9 V in the whole loop; EN falling at 1.4 V into 20 ohm and at 0.9 V with no load in the whole loop not run yet |
| R8 | none | - | not built (pending: clock_loss) |
| R9 | pd bench, entered from the running loop (`signoff run`) | order and time met at ss_cold, ss_hot and ff_cold at 85 C (switcher 1 ns, amplifier 626 ns, bias 726 ns after EN); at tt, 85 C the switcher never started in that run (sequencer upset, failures item 32); current 1.25 uA at ss, 85 C; kv_core 0.34 uA in power-down at tt after the VINP fix (failures, item 27); the 50 ns clamp of PG and NG not measured | open: the clamp time is not measured |
| R10 | pd row at 85 C at every corner; kv_drv, kv_ramp, kv_cmp hand decks at ff, 85 C | kv_drv 43 nA (VDDP) and 1.3 nA (VDDA), kv_ramp 0.6 nA, kv_cmp 0.5 nA (designers' decks); pd row 79.2 uA at ff_cold, 85 C (limit 20; not yet analysed) and 1.25 uA at ss, 85 C | open: no per-device leakage print in the pd bench yet |
| R11 | none (the model is not built) | VDDP decap damped by 3 ohm, VDDA decap by 4 ohm (spice/kv_top.spice) | not built (pending: model) |
| R12 | whole-loop runs timed; CI total | levels at tt: 16 min 43 s for 11 us with the first sequencer (80 cells) and undamped decaps; a 1.2 us wake-up from 175 s to 137 s with damped decaps; sequencer from 80 to 43 cells; this landing's `signoff run`: .ci/run on a clean clone took 47 min 38 s on 8 cores, with other simulations beside it, and levels at ff_cold passed its 25-minute limit (raised to 90) | open: above the 2.5 min a run of the plan |
| S1 | benches/pd.sp: wake at 0.9 V into 20 ohm, EN falls, order and time of the steps, VSW, then the current (rows pd_sequence, pd_vsw_low, pd_vsw_high, power_down) | the case held: the bench found 127 uA (148 uA at 85 C) in power-down from a forward-biased junction in kv_buf, which a bench starting in power-down would also have seen, and the order check passes (switcher 1 ns, amplifier 626 ns, bias 726 ns after EN at tt) | fixed |
| S2 | benches/stab.sp swept 0.3-1.4 V in 50 mV steps, open load and 20 ohm; benches/blocks/core_ramp.sp (0.3-1.4-0.3 V over 40 us) at tt and ss_cold | the case held: the sweep found 30.3 deg at ff_cold (0.65 V) and 43.7 deg at ss_cold (0.8 V) that the three-point bench missed; after three attempts 67.4-72.7 deg at every corner; ramp error 4.6 mV (tt), 3.0 mV (ss_cold), no chatter | fixed |

## The findings, briefly

- R1: ripple budget at ss_hot: open-loop Zout <= 4 ohm, global crossover >= 30 MHz, closed-loop
  Zout <= 1.2 ohm at 10 MHz and <= 2.5 ohm peak to 50 MHz.
- R2: followers' headroom at 0.9 V on 1.71 V: followers without body effect, hand-over outside
  0.75-1.05 V.
- R3: the sense replicas' drains held at VPA over 0.3-1.4 V by regulated paths.
- R4: the VC window inside one comparator input pair; MIM C_I; R_z and C_I from the plant
  VDD/(sL + 0.2 ohm).
- R5: noise on the linear path, operating point checked, the larger of no load and 20 ohm.
- R6: switch sizes for R_on <= 0.7 ohm at ss_hot, duty to >= 0.97 or 100%, VC clamp.
- R7: power-down with inductor current flowing: the low side drains it to zero current, then the
  amplifier and the bias turn off.
- R8: clock loss while the switcher runs: a bias-fed timer.
- R9: no gate floats in power-down; the bench's IBIAS source on a bench-only rail.
- R10: power-down leakage budgeted device by device at ff, 85 C.
- R11: the model's ripple error: damped VDDP decap, large-signal Zout fit.
- R12: CI time: short windows, three levels in one run, gated sequencer clock.
- S1 (second review, case 1): the power-down row must be entered from a running loop, with the
  order and time of the steps checked, or a broken power-down passes.
- S2 (second review, case 2): stability where the followers hand over: the stability bench's
  operating points from 0.3 to 1.4 V in 50 mV steps, and a slow ramp of the envelope through both
  hand-over regions.
