# Kabvolt

Kabvolt is a hybrid supply modulator for the polar transmitter of a narrowband radio SoC, a SKY130
hard macro on 1.8 V devices (supply 1.71-1.89 V, -40 to 85 C). It drives the PA's supply pin VPA
from 0.3 to 1.4 V into a 20 ohm equivalent load, following an envelope input: a linear amplifier
sets VPA, and a 10 MHz PWM buck in parallel, through an off-core 4.7 uH inductor, carries the load
current. A 1:1000 replica of the amplifier's output devices senses its current, and an integrator
turns that current into the PWM's control voltage, so the switcher takes over the DC and slow
current and the amplifier is left with the ripple. Between bursts it powers down; a sequencer wakes
it in order and raises READY.

The linear amplifier's buffer is the design's technique: complementary source followers in local
loops with the common-source output devices, rail switches that cut each follower near its rail,
and a feedback class-AB bias that injects its minimum current at the cascode sources ("A 2 W CMOS
Hybrid Switching Amplitude Modulator for EDGE Polar Transmitters", section III.C), with followers
free of body effect so that both conduct across the middle of the range at 1.71 V.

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

| block | view | what it is |
|---|---|---|
| kv_ota | xschem/kv_ota.sch | two-stage Miller OTA, PMOS-lvt input pair |
| kv_buf | xschem/kv_buf.sch | the class-AB composite buffer, 3 mm hvt PMOS and 0.8 mm NMOS output devices |
| kv_sense | xschem/kv_sense.sch | four 1:1000 replicas a side, drawn in the output arrays' diffusion, with regulated drains; ISNS = i_a/1000 |
| kv_core | spice/kv_core.spice, layout/kv_core.tcl | dividers, kv_ota, kv_buf, kv_sense: the linear amplifier, drawn, with its loop taps as ports |
| kv_integ | xschem/kv_integ.sch | VC node: MIM C_I with R_z, C_p, clamps, precharge from ENV |
| kv_ramp | xschem/kv_ramp.sch | 0.6-0.8 V pp ramp from a 0.2-0.28 V bottom, reset each CLK rise |
| kv_cmp | xschem/kv_cmp.sch | PWM comparator, native NMOS input pair |
| kv_drv | xschem/kv_drv.sch | pulse filter, non-overlap, drivers, 8 mm hvt PMOS and 3 mm NMOS switches, zero-current latch |
| kv_bias | xschem/kv_bias.sch | IBIAS behind a switch, eight 10 uA sinks |
| kv_clkdet | xschem/kv_clkdet.sch | clock-loss timer: LOST after about 300 ns with no CLK edge |
| kv_seq | rtl/kv_seq.sv | wake-up, power-down and clock-loss sequencer, synthesized to sky130_fd_sc_hd |
| kv_top | spice/kv_top.spice | the macro: the blocks, decoupling (1.3 nF on VDDP), estimated wire loads |

The core's layout (about 255 x 539 um) is drawn by one Magic Tcl script, which takes the devices
and their sizes from the netlists and is wired net by net (each row's tracks and each net's spine
are written out); the rest of the macro is schematic with estimated wire loads. Its loop taps (kv_ota's output and kv_buf's input, the
followers' sources, the class-AB minimum node and its injection gates, kv_sense's replica drains
and error-amplifier inputs) are ports of the drawn cell, joined by kv_top, so the stability bench
breaks every loop on the extracted netlist. The via arrays and rail tracks are sized at 1.5 times
their worst current (layout/currents.tcl, `make currents`).

![kv_core layout](doc/kv_core_layout.png)

## Results

CI's run of commit 66172f6 on a clean clone (`.ci/run`) took 4770 s (about 80 minutes) on 8 cores,
over CI's budget of 45 minutes and its aim of 30 (signoff/pending, ci_time). tcltest passed 186 of
186, `signoff run signoff/kv_core.toml` ended SIGNOFF PASS and `signoff run signoff/kabvolt.toml`
ended SIGNOFF OPEN: 51 of 54 rows met and 3 of 3 planted faults caught, and the three rows missed
(the amplifier's gain margin and kv_core's resting current at tt and over ten seeds) are in
signoff/pending. The table is the datasheet's (doc/datasheet.md, printed by scripts/datasheet.tcl
from that run's spec/table.md and spec/values.csv). In the whole-loop rows kv_core is its drawn
layout, extracted with capacitance only, and every other block is schematic with estimated wire
loads; the noise figure is an estimate from .noise. A whole-loop figure is refused unless READY and
sw_en were high and VSW switched over its window, the inductor carried at least 90% of a 20 ohm
load, and the sequencer stepped as its RTL does. The corners are tt (27 C), ss_cold (-40 C), ss_hot
(85 C) and ff_cold (-40 C); the power-down rows run at 85 C and the stability rows at -40 and 85 C
at each.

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

The stretch ripple (10 mV pp) is missed at ss_hot. The rows of the project's own that are missed
(the amplifier's gain margin, kv_core's resting current) and the parts not built yet are in
signoff/pending.

kv_core alone (`signoff run signoff/kv_core.toml` in the same CI run, SIGNOFF PASS: DRC, LVS,
extraction, and a planted layout fault caught by LVS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| kv_core closed-loop Zout at 10 MHz, 0.9 V into 20 ohm, the load current from the switcher | at most 1.2 | 0.19425 | ohm | ss_hot | 0.059096 | 0.19425 | met |

## Planted faults

Each fault is a patch in tests/faults/ whose first lines say that it is a deliberate test bug.
`signoff run` applies it to a copy of the project, rebuilds what it touches, reruns the row named
below at every corner of that row, and requires the row to fail.

| fault | what the patch does | caught by |
|---|---|---|
| ramp_cap | kv_ramp's C_R entered as 26 x 52 um instead of 26 x 26 um | kabvolt, row ramp_amplitude |
| clkdet_copy | kv_clkdet's charging copy placed at the diode's size | kabvolt, row clkdet_trip_hi |
| seq_swap | the sequencer's bias_en and la_en steps swapped | kabvolt, row logic_bench |
| replica_drain | one PMOS sense replica's drain drawn on VPA in kv_core's layout | kv_core, LVS |

ramp_cap also moves a figure of the model: the model bench run at tt on the patched copy fitted a
ramp of 0.340 V pp instead of 0.659 V pp, and the model still agreed with the transistors' ripple
within 8.1% (`signoff sim signoff/kabvolt.toml model --corner tt` on the design of commit 3a81075
with the comparator fitted at VC = 0.45 V as in commit 7d122af, once with the patch and once
without, which gave 10.2%).

## Using it

Tools this project needs: ngspice, xschem, Magic, Netgen and KLayout, Yosys (read_slang built in),
Icarus Verilog, Tcl 8.6 with tcltest, GNU make and GNU time, OpenROAD-flow-scripts at
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` (`$PDK` = sky130A), gnuplot for the datasheet's
plots, and `signoff`, the machine's sign-off command, which judges every row of the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending.

The main job, the whole loop tracking 0.3, 0.9 and 1.4 V at the typical corner:

    make sim BENCH=levels CORNER=tt

The tests (tcltest, then `signoff run` on each configuration in signoff/):

    make test

`.ci/run` installs what is missing, builds everything from source (`make build`: the leaf
netlists, the sequencer, kv_core's layout and its extraction) and runs `make test`.
`make blocks` reruns the design review's block benches, and `make crossings` runs each block's
shortest bench at the crossed corners (fast devices hot on 1.71 V, slow devices with low resistors
and capacitors, fast devices with high ones). The long records (doc/records.md) are
`make track` and `make effcurve` on the model, and `make clockloss` on the whole loop; `make flow`
takes the sequencer through the stock OpenROAD flow, `make plots` draws the datasheet's plots, and
`make currents` rewrites the core's rail-joint currents (layout/currents.tcl) from block runs;
tests/em_table.test runs the same block runs and fails while the committed table differs.

## Where things are

- xschem/: leaf cells and their symbols; spice/: the levels above them (kv_core, kv_top).
- layout/: kv_core's Magic Tcl layout, its joints' currents and its extraction for the whole-loop
  benches.
- rtl/kv_seq.sv, flow/seq_synth.ys, scripts/seq_spice.tcl: the sequencer, its synthesis and its
  SPICE netlist of kit cells with estimated wire loads.
- benches/: the whole-loop decks (one per figure of the specification) on benches/env.inc, the
  bench environment, and kv_core's own decks; benches/blocks/: block benches, run with
  scripts/simblock.tcl at any locked or crossed corner.
- scripts/kvmeas.tcl, scripts/post.tcl: the measurements and the checks that the loop ran (Tcl),
  tested in tests/ on the cases in tests/cases/; tests/faults/: planted faults.
- signoff/kabvolt.toml: the sign-off configuration of the macro; signoff/kv_core.toml: the drawn
  core alone; signoff/kabvolt.limits.toml: the locked rows; signoff/pending: every row not yet met
  and every part not built yet.
- model/kv_model.sv: the real-number model (its equations and fits in model/README.md);
  benches/model/: the block decks that its parameters come from; scripts/model_bench.tcl: the
  model bench, which fits, runs the model and the transistors, and compares their ripple.
- benches/logic/: the sequencer's reset test and its self-checking bench around the model, run by
  scripts/seq_tb.tcl; flow/: the sequencer's OpenROAD flow (config.mk, SDC, flow/seq_flow.tcl).
- doc/datasheet.md: the datasheet; doc/sequencer.md: the sequencer's behaviour; doc/records.md:
  the long records; doc/design_review.rst: the review's findings with their runs;
  doc/failures.md: design failures.
