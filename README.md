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
| kv_sense | xschem/kv_sense.sch | four 1:1000 replicas a side with regulated drains, ISNS = i_a/1000 |
| kv_core | spice/kv_core.spice, layout/kv_core.tcl | dividers, kv_ota, kv_buf, kv_sense: the linear amplifier, drawn |
| kv_integ | xschem/kv_integ.sch | VC node: MIM C_I with R_z, C_p, clamps, precharge from ENV |
| kv_ramp | xschem/kv_ramp.sch | 0.6-0.8 V pp ramp from a 0.2-0.28 V bottom, reset each CLK rise |
| kv_cmp | xschem/kv_cmp.sch | PWM comparator, native NMOS input pair |
| kv_drv | xschem/kv_drv.sch | pulse filter, non-overlap, drivers, 8 mm hvt PMOS and 3 mm NMOS switches, zero-current latch |
| kv_bias | xschem/kv_bias.sch | IBIAS behind a switch, eight 10 uA sinks |
| kv_clkdet | xschem/kv_clkdet.sch | clock-loss timer: LOST after about 300 ns with no CLK edge |
| kv_seq | rtl/kv_seq.sv | wake-up, power-down and clock-loss sequencer, synthesized to sky130_fd_sc_hd |
| kv_top | spice/kv_top.spice | the macro: the blocks, decoupling (1.3 nF on VDDP), estimated wire loads |

The core's layout (about 248 x 526 um) is drawn by one Magic Tcl script; the rest of the macro is
schematic with estimated wire loads.

![kv_core layout](doc/kv_core_layout.png)

## Results

The tables are the spec/table.md files that `signoff run` wrote in CI's run of this landing on a
clean clone (`.ci/run` on commit 022c8e5, the design; later commits change only README, doc/ and
the reasons in signoff/pending). In the macro's table kv_core is its drawn layout, extracted with
capacitance only, and every other block is schematic with estimated wire loads; the stability row
opens the core's loops (global, local and class-AB) on the schematic, and the noise figure is an
estimate from .noise. The corners are tt (27 C), ss_cold (-40 C), ss_hot (85 C) and ff_cold
(-40 C); the power-down rows run at 85 C and the stability row at -40 and 85 C at each. A
whole-loop figure is refused, and the row reads "not measured", unless READY and sw_en were high
and VSW switched over its window, the inductor carried at least 90% of a 20 ohm load, and the
sequencer stepped as its RTL does. The status column's "on the schematic" is signoff's word for a
run in which some blocks are schematic; kv_core is its extraction in every whole-loop row. Every
transistor row is met; the rows still open are those of the model and the sequencer's own bench
and flow, which are not built yet (signoff/pending). CI's run took 43.4 minutes on 8 cores.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ripple at VPA, 0.9 V into 20 ohm | at most 20 | 11.11 | mV pp | ss_hot | 8.48 | 11.11 | met on the schematic |
| Ripple at VPA, stretch | at most 10 | 11.11 | mV pp | ss_hot | 8.48 | 11.11 | missed on the schematic (stretch) |
| Gain at 5 MHz, 100 mV pp around 0.9 V | at least -1, at most 1 | -0.3539 | dB | ss_hot | -0.3539 | -0.1698 | met on the schematic |
| Output noise 10 kHz to 10 MHz (.noise estimate) | at most 200 | 107.69 | uV rms | ss_hot | 77.83 | 107.69 | met on the schematic |
| Efficiency, 1.4 V DC into 20 ohm | at least 65 | 83.96 | % | ff_cold | 83.96 | 85.36 | met on the schematic |
| Efficiency under mismatch | at least 65 | 84.99 | % | tt sample 7 | 84.99 | 86.12 | met on the schematic |
| Wake-up, EN to VPA within 20 mV of 0.9 V | at most 3 | 0.6388 | us | ss_cold | 0.6155 | 0.6388 | met on the schematic |
| Power-down supply current at 85 C | at most 20 | 0.3842 | uA | ff_cold temp=85 | 0.08935 | 0.3842 | met on the schematic |
| Idle supply power, 0.9 V, no load | at most 12 | 11.73 | mW | tt | 11.73 | 11.73 | met on the schematic |
| Tracking error at 0.3, 0.9 and 1.4 V, typical | at most 20 | 6.968 | mV | tt | 6.968 | 6.968 | met on the schematic |
| Tracking error at 0.3, 0.9 and 1.4 V | at most 20 | 8.117 | mV | ff_cold | 5.994 | 8.117 | met on the schematic |
| Switcher share of the DC load current | at least 90 | 95.15 | % | ss_hot | 95.15 | 97.41 | met on the schematic |
| Phase margin, worst loop of the linear amplifier | at least 45 | 49.112 | deg | tt temp=85 | 49.112 | 58.802 | met on the schematic |
| Model ripple against transistors | at most 25 |  | % |  |  |  | not measured |
| Sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Power-down from a running loop: switcher, amplifier, bias off in order within 2 us | at least 1 | 1 |  | tt temp=85 | 1 | 1 | met on the schematic |
| VSW through the power-down drain, lowest | at least -0.3 | -0.04145 | V | ss_cold temp=85 | -0.04145 | -0.02631 | met on the schematic |
| VSW through the power-down drain, highest (VDDP + 0.3 V at 1.71 V) | at most 2.01 | 0.9479 | V | ff_cold temp=85 | 0.8958 | 0.9479 | met on the schematic |
| VPA above its level while the loop wakes, 0.9 V into 20 ohm | at most 50 | 3.831 | mV | ss_hot | 0.1203 | 3.831 | met on the schematic |
| VPA above its level while the loop powers down, 0.9 V into 20 ohm | at most 50 | 4.482 | mV | ff_cold temp=85 | 3.498 | 4.482 | met on the schematic |
| Ripple at VPA, 0.3 V into 20 ohm | at most 20 | 8.472 | mV pp | ss_hot | 6.407 | 8.472 | met on the schematic |
| Ripple at VPA, 1.4 V into 20 ohm | at most 20 | 19.05 | mV pp | ss_hot | 10.84 | 19.05 | met on the schematic |
| Untrimmed DC tracking error of kv_core under mismatch at 0.3, 0.9 and 1.4 V into 20 ohm | at most 20 | 6.0993 | mV | tt sample 4 | 1.594 | 6.0993 | met |
| Sequencer steps in transistors, wake-up and power-down, at the benches' step control | at least 1 | 1 |  | tt | 1 | 1 | met |
| kv_integ precharge error, ff at 85 C and 1.71 V | at most 0.06 | 0.042685 | V | ff_cold temp=85 vdd=1.71 | 0.042685 | 0.042685 | met on the schematic |
| kv_integ clamp leak at 0.95 V inside the window, ff at 85 C and 1.71 V | at most 1000 | 143.64 | nA | ff_cold temp=85 vdd=1.71 | 143.64 | 143.64 | met on the schematic |

The untrimmed DC tracking error under mismatch (row offset_mismatch, kv_core alone, ten seeds at
tt, extracted) is 1.6-6.1 mV.

kv_core alone (`signoff run signoff/kv_core.toml`, SIGNOFF PASS: DRC, LVS, extraction, and a
planted layout fault caught by LVS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| kv_core closed-loop Zout at 10 MHz, 0.9 V into 20 ohm, the load current from the switcher | at most 1.2 | 0.18601 | ohm | ss_hot | 0.073998 | 0.18601 | met |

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
takes the sequencer through the stock OpenROAD flow, and `make plots` draws the datasheet's plots.

## Where things are

- xschem/: leaf cells and their symbols; spice/: the levels above them (kv_core, kv_top).
- layout/: kv_core's Magic Tcl layout and its extraction for the whole-loop benches.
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
