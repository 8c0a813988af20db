# Sequencer (kv_seq)

kv_seq wakes the modulator up, powers it down and keeps it safe when CLK stops. It is written in
rtl/kv_seq.sv, synthesized by Yosys to sky130_fd_sc_hd (flow/seq_synth.ys) and simulated as the
kit's transistors in every whole-loop bench. It has 13 flops and one clock gate
(sky130_fd_sc_hd__dlclkp_4), and it is reset by EN alone.

## Ports

| pin | dir | what |
|---|---|---|
| clk | in | the CLK pin, 10 MHz |
| en | in | the EN pin, asynchronous, low for power-down |
| zc | in | from kv_drv, high when the inductor current is at or below zero (high at rest) |
| lost | in | from kv_clkdet, high when CLK has made no edge for about 300 ns |
| bias_en | out | kv_bias on (every bias current) |
| la_en | out | the linear amplifier on |
| int_pre | out | VC precharged to its starting level |
| sw_en | out | the switcher runs |
| ls_on | out | the low side drains the inductor (kv_drv opens it at zero current by its own latch) |
| ready | out | the READY pin |

## Wake-up

EN passes a two-flop synchronizer on the gated clock. The outputs then rise in this order, in CLK
periods:

| step | length |
|---|---|
| bias_en alone | 3 |
| la_en before the precharge | 6 |
| int_pre | 2 (falls as sw_en rises) |
| sw_en before ready | 8 |

READY is therefore high 21 periods (2.1 us) after the synchronizer has seen EN, and 2.2-2.3 us after
EN rises. Once READY is high the sequencer's clock is gated, so a running modulator clocks no flop.

## Power-down

When EN falls, READY, sw_en and int_pre fall at once and ls_on rises at once if the switcher was
running, with la_en and bias_en still high. The drain ends when zc has been seen high through a
two-flop synchronizer, or after 16 periods. zc is only trusted from the low side's second cycle, so
a stale zc from the running switcher never ends a drain. la_en then falls, and bias_en one period
later. The clock gate opens when EN falls and closes once every output flop is low, so a stopped
sequencer draws leakage only.

## EN toggled mid-sequence

- EN low during wake-up, before sw_en: la_en and bias_en fall in order within two periods, with no
  drain, because the switcher never ran.
- EN low during the precharge: int_pre falls at once, then as above.
- EN high again during a drain: the drain finishes first, and the wake-up then resumes from the
  state reached. la_en and bias_en are already high, and the precharge may then last one period
  instead of two because the phase counter is not reloaded.

## Clock loss

kv_clkdet (a bias-fed timer retriggered by either CLK edge) raises lost when CLK stops for about
300 ns. The sequencer cannot step without a clock, so lost acts on the outputs at once: READY and
sw_en fall, ls_on rises if the switcher was running (the low side drains the inductor to zero
current), and int_pre rises to hold VC at its precharge level. la_en and bias_en stay high, so the
linear amplifier keeps VPA at the envelope through the loss.

lost is held in a flop with an asynchronous set (lost_q). It is cleared by the first gated clock
edge that finds lost low, and the timer releases lost only after an edge of CLK, so the release
never races the edge that samples it. The clock gate opens while lost_q is high. At each edge that
finds lost_q high with the amplifier on, the state returns to the precharge. The switcher restarts
two or three periods after CLK returns, and READY follows eight periods later. A loss in the
bias_en step only pauses the wake-up. In power-down lost changes nothing, because bias_en (and the
timer's bias with it) falls at the end of the drain.

## Reset

There is no reset pin and no power-on reset. EN low clears en_s2 at once and the other flops only at
gated clock edges. With EN low, CLK running and zc high, every flop is known within a few periods
from any power-up state, and no output is ever unknown after that. The reset test in Icarus
(benches/logic/tb_reset.sv) starts every flop at X and fails on any X at an output, then sets the 13
flops and the clock gate's latch to each of their 16384 states in turn and requires every output low
24 periods later. It starts every case with EN low, so it does not cover EN high at power-up.

EN must therefore be held low, with CLK running, for at least 24 CLK periods after VDDA and VDDP
are within 1.71-1.89 V. With EN low, sw_en, int_pre and READY are held low by EN itself, but
bias_en and la_en come straight from their flops. Until the flops are cleared, the linear amplifier
can be on and drive VPA for a few periods. With EN high while the supplies rise, the wake-up order
is not defined: the switcher can run before the amplifier, and READY can rise before VPA has
settled.
