# Kabvolt datasheet

Kabvolt is a hybrid supply modulator for the PA of a polar transmitter, delivered as a SKY130 hard
macro on 1.8 V devices. It drives the PA's supply pin VPA from 0.3 to 1.4 V into a 20 ohm equivalent
load and follows an envelope input. A linear amplifier with a class-AB composite buffer sets VPA,
and a 10 MHz PWM buck in parallel carries the load current through an off-core 4.7 uH inductor. A
1:1000 replica of the amplifier's output devices senses its current, and an integrator turns that
current into the PWM's control voltage, so the switcher takes the DC and slow current and leaves
the amplifier the ripple. Between bursts the macro powers down, and a sequencer wakes it in order and
raises READY. If CLK stops, a timer stops the switcher and the amplifier holds VPA until CLK returns.

## Block diagram

```
 ENV ─┬─ divider ─► INP                ┌──────────────── kv_core ────────────────┐
      │            kv_ota ──► kv_buf ──┼──────────────────────────┬───────────── VPA ─┬─ load
 VPA ─┴─ divider ─► INN  (Miller)   PG, NG (output gates) ─► kv_sense               │
                                        └──────────────────┬──────┘  (feedback at the pin)
                                            ISNS = i_a/1000 │                          │
 CLK ─► kv_ramp ─ RAMP ─► kv_cmp ◄── VC ◄─ kv_integ ◄────────┘        4.7 uH off-core    │
                               PWM ─► kv_drv (non-overlap, drivers, switches) ─ VSW ─────┘
 EN, CLK ─► kv_seq ─► bias_en, la_en, int_pre, sw_en, ls_on, READY
 CLK ─► kv_clkdet ─► lost ─► kv_seq
 IBIAS ─► kv_bias ─► a 10 uA bias to each block
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply: core, integrator, ramp, comparator, bias, timer, sequencer |
| VDDP, VSSP | supply | power stage: drivers and switches (same supply, own pins) |
| ENV | in | envelope, 0.3 to 1.4 V; input resistance above 10 kohm |
| CLK | in | 10 MHz, 1.8 V CMOS; sets the switching frequency |
| IBIAS | in | 10 uA sunk into the macro; opened inside in power-down |
| EN | in | asynchronous enable; low for power-down |
| VPA | out | PA supply: the amplifier's output, the inductor's far end and the feedback tap |
| VSW | out | switching node, to the inductor |
| READY | out | high once the wake-up sequence has finished; low during a clock loss |

## Operating conditions

| parameter | value |
|---|---|
| supply VDDA = VDDP | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| envelope source | 50 ohm |
| load | 20 ohm equivalent (no load for the idle figure) |
| inductor (off-core) | 4.7 uH, 0.2 ohm series, 11.8 kohm parallel (Q of 40 at 10 MHz) |
| clock | 10 MHz, 1 ns edges |
| bias | 10 uA |

## Operation

EN rising starts the wake-up: bias, then the linear amplifier, the precharge of the PWM control
voltage, the switcher, and READY 21 clock periods after the sequencer has seen EN. VPA is at its
level long before READY, because the amplifier alone carries the load until the switcher starts.
EN falling turns the high side off at once and lets the low side drain the inductor to zero current
while the amplifier holds VPA, then turns the amplifier and the bias off. When CLK makes no edge for
about 300 ns, READY and the switcher stop and the amplifier holds VPA; the switcher restarts from
the precharge when CLK returns. doc/sequencer.md gives the sequence period by period.

## Figures

The table holds every row of the specification and the project's own rows, from CI's sign-off run
named below. "Worst" is the worst value over the corners (and samples) run, "Where" its corner,
"Typical" the value at tt, and "Runs" the number of runs behind the row. The views are:

- schematic, kv_core extracted: the whole macro in ngspice, with kv_core drawn and extracted
  (capacitance only) and every other block schematic with estimated wire loads;
- schematic, linear path: kv_bias and the kv_core schematic alone (noise and stability);
- schematic, block: one block with its bench;
- model against transistors: the real-number model with parameters fitted from block runs at the
  same corner, against the whole macro's transistors;
- RTL in Icarus, and routed gates: the sequencer.

The noise figure is an estimate from .noise on the linear path, because ngspice has no periodic
noise analysis and its devices are silent in transient.

FIGURES

## Long records

The model's records (make track, make effcurve) and the whole-loop clock-loss runs (make clockloss)
are in doc/records.md.

## Plots

PLOTS
