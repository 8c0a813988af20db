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
| ENV | in | envelope, 0.3 to 1.4 V; input resistance at least 10.4 kohm (ff_cold); in power-down the dividers stay on the pin and draw 95-134 uA from a 1.4 V envelope |
| CLK | in | 10 MHz, 1.8 V CMOS; sets the switching frequency |
| IBIAS | in | 10 uA sunk into the macro; opened inside in power-down |
| EN | in | asynchronous enable; low for power-down. Hold low, with CLK running, for at least 24 CLK periods after VDDA and VDDP are within 1.71-1.89 V, because the sequencer has no power-on reset (Operation) |
| VPA | out | PA supply: the amplifier's output, the inductor's far end and the feedback tap |
| VSW | out | switching node, to the inductor |
| READY | out | high once the wake-up sequence has finished; low during a clock loss |

## Operating conditions

| parameter | value |
|---|---|
| supply VDDA = VDDP | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| envelope source | 50 ohm |
| load | 20 ohm, resistive (no load for the idle figure). The figures hold with no capacitance on VPA beyond the macro's own wiring. A capacitance there, such as a PA's decoupling, can leave the linear amplifier without phase margin. |
| inductor (off-core) | 4.7 uH, 0.2 ohm series, 11.8 kohm parallel (Q of 40 at 10 MHz) |
| clock | 10 MHz, 1 ns edges |
| bias | 10 uA |

## Operation

The sequencer has no power-on reset. Hold EN low, with CLK running, for at least 24 CLK periods
after VDDA and VDDP are within 1.71-1.89 V. Until its flops are cleared, the linear amplifier can be
on and drive VPA for a few periods. With EN high while the supplies rise, the wake-up order is not
defined: the switcher can run before the amplifier, and READY can rise before VPA has settled.

EN rising starts the wake-up: bias, then the linear amplifier, the precharge of the PWM control
voltage, the switcher, and READY 21 clock periods after the sequencer has seen EN. VPA is at its
level long before READY, because the amplifier alone carries the load until the switcher starts.
EN falling turns the high side off at once and lets the low side drain the inductor to zero current
while the amplifier holds VPA, then turns the amplifier and the bias off. When CLK makes no edge for
about 300 ns, READY and the switcher stop and the amplifier holds VPA; the switcher restarts from
the precharge when CLK returns. doc/sequencer.md gives the sequence period by period.

## Figures

The table holds every row of the specification and the project's own rows, from CI's sign-off run
of commit 66172f6 on a clean clone (`.ci/run`, `signoff run signoff/kabvolt.toml`, SIGNOFF OPEN:
every row not met is in signoff/pending),
printed by `tclsh scripts/datasheet.tcl build/signoff/kabvolt/spec signoff/kabvolt.limits.toml
signoff/kabvolt.toml`. "Worst" is the worst value over the corners (and samples) run, "Where" its corner,
"Typical" the value at tt, and "Runs" the number of runs behind the row. The views are:

- schematic, kv_core extracted: the whole macro in ngspice, with kv_core drawn and extracted
  (capacitance only) and every other block schematic with estimated wire loads;
- linear path, kv_core extracted: kv_bias schematic and kv_core's extraction alone (noise and
  stability, the loops broken at kv_core's ports);
- kv_core extracted: kv_core's extraction alone with bench sources at its pins;
- schematic, block: one block with its bench;
- model against transistors: the real-number model with parameters fitted from block runs at the
  same corner, against the whole macro's transistors;
- RTL in Icarus, and routed gates: the sequencer.

The noise figure is an estimate from .noise on the linear path, because ngspice has no periodic
noise analysis and its devices are silent in transient.

The rows of signoff/pending are printed with their figures: the amplifier's gain margin,
kv_core's resting current at tt and over ten seeds, and the stretch ripple at ss_hot.

| Row | Limit | Worst | Where | Typical (tt) | Unit | Runs | View | Bench |
|---|---|---|---|---|---|---|---|---|
| Ripple at VPA, 0.9 V into 20 ohm | at most 20 | 10.13 | ss_hot | 8.197 | mV pp | 4 | schematic, kv_core extracted | ripple |
| Ripple at VPA, stretch (stretch) | at most 10 | 10.13 | ss_hot | 8.197 | mV pp | 4 | schematic, kv_core extracted | ripple |
| Gain at 5 MHz, 100 mV pp around 0.9 V | at least -1, at most 1 | -0.3389 | ss_hot | -0.2319 | dB | 4 | schematic, kv_core extracted | tone |
| Output noise 10 kHz to 10 MHz (.noise estimate) | at most 200 | 110.36 | ss_hot | 97.7202 | uV rms | 4 | linear path, kv_core extracted | noise |
| Efficiency, 1.4 V DC into 20 ohm | at least 65 | 84.18 | ff_cold | 85.89 | % | 4 | schematic, kv_core extracted | eff |
| Efficiency under mismatch | at least 65 | 84.94 | tt sample 1 |  | % | 10 | schematic, kv_core extracted | eff |
| Wake-up, EN to VPA within 20 mV of 0.9 V | at most 3 | 0.6385 | ss_cold | 0.6221 | us | 4 | schematic, kv_core extracted | wake |
| Power-down supply current at 85 C | at most 20 | 0.3727 | ff_cold temp=85 | 0.1348 | uA | 4 | schematic, kv_core extracted | pd |
| Idle supply power, 0.9 V, no load | at most 12 | 11.8 | tt | 11.8 | mW | 1 | schematic, kv_core extracted | idle |
| Tracking error at 0.3, 0.9 and 1.4 V, typical | at most 20 | 6.148 | tt | 6.148 | mV | 1 | schematic, kv_core extracted | levels |
| Tracking error at 0.3, 0.9 and 1.4 V | at most 20 | 7.135 | ff_cold | 6.148 | mV | 4 | schematic, kv_core extracted | levels |
| Switcher share of the DC load current | at least 90 | 91.09 | ff_cold | 94.33 | % | 4 | schematic, kv_core extracted | levels |
| Phase margin, worst loop of the linear amplifier | at least 45 | 47.559 | ss_cold temp=85 | 50.3822 to 58.1193 | deg | 8 | linear path, kv_core extracted | stab |
| Model ripple against transistors | at most 25 | 8.28 | ff_cold | 5.348 | % | 4 | model against transistors (kv_core extracted) | model |
| Sequencer bench failures | at most 0 | 0 | tt | 0.0 |  | 1 | RTL in Icarus (with the model) | seq_tb |
| Sequencer unknown outputs after reset | at most 0 | 0 | tt | 0.0 |  | 1 | RTL in Icarus (with the model) | seq_tb |
| Sequencer worst slack, slow and fast corners | at least 0 | 0.1409 | tt | 0.1409 | ns | 1 | routed gates (OpenROAD) | seq_flow |
| Sequencer routing and DRC violations | at most 0 | 0 | tt | 0.0 |  | 1 | routed gates (OpenROAD) | seq_flow |
| Power-down from a running loop: switcher, amplifier, bias off in order within 2 us | at least 1 | 1 | tt temp=85 | 1.0 |  | 4 | schematic, kv_core extracted | pd |
| VSW through the power-down drain, lowest | at least -0.3 | -0.04241 | ss_cold temp=85 | -0.04187 | V | 4 | schematic, kv_core extracted | pd |
| VSW through the power-down drain, highest (VDDP + 0.3 V at 1.71 V) | at most 2.01 | 0.9351 | ff_cold temp=85 | 0.8965 | V | 4 | schematic, kv_core extracted | pd |
| VPA above its level while the loop wakes, 0.9 V into 20 ohm | at most 50 | 20.29 | ss_hot | 2.038 | mV | 4 | schematic, kv_core extracted | wake |
| VPA above its level while the loop powers down, 0.9 V into 20 ohm | at most 50 | 3.459 | ff_cold temp=85 | 3.457 | mV | 4 | schematic, kv_core extracted | pd |
| Ripple at VPA, 0.3 V into 20 ohm | at most 20 | 8.647 | ss_hot | 7.331 | mV pp | 4 | schematic, kv_core extracted | levels |
| Ripple at VPA, 1.4 V into 20 ohm | at most 20 | 19.12 | ss_hot | 13.02 | mV pp | 4 | schematic, kv_core extracted | levels |
| Gain margin, worst loop of the linear amplifier | at least 10 | 5.6691 | tt temp=85 | 5.66905 to 7.75709 | dB | 8 | linear path, kv_core extracted | stab |
| Phase margin, kv_sense's drain-regulation loops, sourcing and sinking | at least 45 | 63.179 | ff_cold temp=85 | 67.1818 to 72.1141 | deg | 8 | linear path, kv_core extracted | stab |
| Gain margin, kv_sense's drain-regulation loops, sourcing and sinking | at least 10 | 11.365 | ff_cold temp=85 | 11.9297 to 12.6315 | dB | 8 | linear path, kv_core extracted | stab |
| ISNS off its level 200-600 ns after a 1 mA, 5 ns kick into VPA | at most 0.1 | 3.8651e-06 | ss_cold | 4.59755e-7 | uA | 4 | kv_core extracted | sense_kick |
| SDP off its level 200-600 ns after the kick | at most 10 | 3.4017e-05 | ff_cold | 1.37398e-5 | mV | 4 | kv_core extracted | sense_kick |
| SDN off its level 200-600 ns after the kick | at most 10 | 3.9683e-05 | ss_cold | 2.62705e-5 | mV | 4 | kv_core extracted | sense_kick |
| ENV input resistance, amplifier on, 0.3 to 1.4 V | at least 10 | 10.42 | ff_cold | 12.5407 | kohm | 4 | kv_core extracted | env_in |
| kv_core resting current, 0.9 V, no load | at most 3.5 | 4.9713 | tt | 4.97134 | mA | 1 | kv_core extracted | core_rest |
| kv_core resting current under mismatch, 0.9 V, no load (idle under 12 mW) | at most 4.69 | 6.1516 | tt sample 10 |  | mA | 10 | kv_core extracted | core_rest |
| Untrimmed DC tracking error of kv_core under mismatch at 0.3, 0.9 and 1.4 V into 20 ohm | at most 20 | 10.351 | tt sample 5 |  | mV | 10 | kv_core extracted | core_offset |
| Sequencer steps in transistors, wake-up and power-down, at the benches' step control | at least 1 | 1 | tt | 1.0 |  | 4 | schematic, block | seq_step |
| kv_integ precharge error, ff at 85 C and 1.71 V | at most 0.06 | 0.042685 | ff_cold temp=85 vdd=1.71 |  | V | 1 | schematic, block | integ |
| kv_integ clamp leak at 0.95 V inside the window, ff at 85 C and 1.71 V | at most 1000 | 143.64 | ff_cold temp=85 vdd=1.71 |  | nA | 1 | schematic, block | integ |
| kv_ramp amplitude | at least 0.49, at most 0.91 | 0.79279 | ff_cold | 0.697863 | V | 4 | schematic, block | ramp |
| Clock-loss trip time, CLK held high | at least 150, at most 600 | 282.39 | ff_cold | 306.93 | ns | 4 | schematic, block | clkdet |
| Clock-loss trip time, CLK held low | at least 150, at most 600 | 282.5 | ff_cold | 307.127 | ns | 4 | schematic, block | clkdet |
| LOST low after CLK's first edge, the later of the two returns | at most 50 | 3.759 | ss_hot | 2.201 | ns | 4 | schematic, block | clkdet |
| LOST rising edges while CLK runs at 10 MHz, 40-60% duty | at most 0 | 0 | tt | 0.0 |  | 4 | schematic, block | clkdet |
| LOST rising edges over the two holds (one each) | at least 2, at most 2 | 2 | tt | 2.0 |  | 4 | schematic, block | clkdet |
| LOST while EN is low, timers started tripped, highest | at most 0.1 | 0.006107 | tt | 0.006107 | V | 4 | schematic, block | clkdet |
| LOST low after EN falls with a timer tripped | at most 10 | 0.394 | ss_cold | 0.233 | ns | 4 | schematic, block | clkdet |
| LOST high level while CLK is held | at least 1.6 | 1.71 | ss_cold | 1.79998 | V | 4 | schematic, block | clkdet |
| kv_clkdet supply current with EN low, CLK running, at 85 C | at most 0.2 | 0.0016422 | ff_cold temp=85 | 0.000947249 | uA | 4 | schematic, block | clkdet |
| kv_clkdet supply current with EN high, CLK running | at most 20 | 12.233 | ff_cold | 12.1985 | uA | 4 | schematic, block | clkdet |
| Clock-loss trip time, CLK held high, ff at 85 C and 1.71 V | at least 150, at most 600 | 250.43 | ff_cold temp=85 vdd=1.71 |  | ns | 1 | schematic, block | clkdet |
| Clock-loss trip time, CLK held low, ff at 85 C and 1.71 V | at least 150, at most 600 | 250.61 | ff_cold temp=85 vdd=1.71 |  | ns | 1 | schematic, block | clkdet |
| Clock-loss trip time under mismatch, CLK held high | at least 150, at most 600 | 287.94 | tt sample 8 |  | ns | 10 | schematic, block | clkdet |
| Clock-loss trip time under mismatch, CLK held low | at least 150, at most 600 | 288.13 | tt sample 1 |  | ns | 10 | schematic, block | clkdet |
| LOST rising edges while CLK runs, under mismatch | at most 0 | 0 | tt sample 1 |  |  | 10 | schematic, block | clkdet |
| Sequencer power-up states whose outputs are not all low after 24 periods with EN low | at most 0 | 0 | tt | 0.0 |  | 1 | RTL in Icarus (with the model) | seq_tb |

kv_core alone (`signoff run signoff/kv_core.toml` in the same CI run, kv_core extracted, SIGNOFF
PASS): closed-loop Zout at 10 MHz, 0.9 V into 20 ohm, 0.059-0.194 ohm over the four corners (limit
1.2), with DRC, LVS and the planted layout fault caught.

The model agrees with the transistors' ripple within 0.4-8.3% over the four corners, 5.3% at tt
(row model_ripple). The stretch ripple (10 mV pp) is missed at ss_hot.
signoff/pending lists the project's own open items.

## Long records

The model's records (make track, make effcurve) and the whole-loop clock-loss runs (make clockloss)
are in doc/records.md.

## Plots

The plots are drawn by doc/plots.gp (`make plots`) from the runs it names: the transistors' ripple
and wake-up at tt (`signoff sim`, kv_core extracted, commit 79203db) and the model's long
records with the parameters fitted at tt (doc/records.md).

![Ripple at 0.9 V](plot_ripple.png)

![Wake-up](plot_wake.png)

![500 kHz tracking](plot_track.png)

![Efficiency against level](plot_effcurve.png)

![kv_core layout](kv_core_layout.png)
