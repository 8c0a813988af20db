# Design review: the project's table

The plan was reviewed before any circuit (twelve findings, R1-R12, in the design review of the
plan), and a second review of the plan added two cases (S1, S2). Each finding needs a run in this
project that shows it handled; this table names the run, its figure and its status. Every figure
here is from the schematic (no block is drawn yet). Block benches are in benches/blocks/ and run
with `tclsh scripts/simblock.tcl DECK CORNER` (the kit's device corner, its temperature and supply;
not signoff's resistor and capacitor corners); whole-loop figures come from
`signoff sim signoff/kabvolt.toml BENCH --corner C` or from CI's `signoff run`, named as such.

| finding | run | figure | status |
|---|---|---|---|
REVIEW_ROWS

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
