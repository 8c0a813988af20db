# Long records

These runs are too long for CI. Each is a make target, and its results are recorded here with the
run that made them, failures included.

## 500 kHz tracking on the model (make track)

The model runs with the parameters that the model bench fitted at tt (model/params_tt.txt of commit
429f695). ENV is 0.85 V plus a 500 kHz sine of 0.6 V pp, from 3 us, into 20 ohm; three cycles
from 5 us are measured against ENV by a Fourier sum at 500 kHz.

| gain (dB) | phase (deg) | residual (mV rms) | VPA mean (V) |
|---|---|---|---|
| 0.0114 | 0.001 | 0.785 | 0.8465 |

The residual is what is left of VPA after the fitted 500 kHz sine: the switching ripple and the
envelope's harmonics. The 147 MHz closed-loop bandwidth alone would lag by 0.2 deg at 500 kHz;
the measured phase is smaller, and what offsets it (the output impedance's kernels act on the
switcher's current, which follows the envelope) was not separated further. The transistors were not run at 500 kHz (a record of three cycles after
wake-up is about 8 us of the whole loop).

## Efficiency against output level (make effcurve)

The model runs at each DC level into 20 ohm with the tt parameters above, and efficiency is load
power over supply power from 3.5 to 4.5 us. Beside it, the transistors' points come from
benches/eff.sp at tt with its level changed (`signoff sim ... eff --at lv=0.3,0.9,1.4`, kv_core
extracted, on the design of commit 79203db), read over 4 to 5 us.

| VPA (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model (%) | 27.97 | 39.87 | 49.95 | 58.06 | 64.57 | 69.73 | 73.88 | 77.23 | 79.97 | 82.28 | 84.08 | 85.24 |
| transistors (%) | 27.23 | | | | | | 74.32 | | | | | 85.65 |

The model is within 0.8 points of the transistors at all three levels. The transistors' 85.65% at
1.4 V is CI's 85.55% of the same deck, moved by the extraction's capacitor order (failure note 100).
At low levels the fixed power dominates (about 9.9 mW at tt in the model's fit: 5.1 mA of
quiescent current and 66 pJ of gate drive a period), so the efficiency falls to about 28% at
0.3 V; the specification's row is at 1.4 V only.

## Clock loss in the whole loop (make clockloss)

The whole loop runs at 0.9 V into 20 ohm (benches/clockloss.sp, kv_core extracted, the other blocks
schematic). About 1.2 us after READY, CLK is held high (from the middle of a high phase) or low (from
the middle of a low phase) for 2 us, then runs again until the loop has been ready and settled for
more than 1 us. The runs were made by `make clockloss` with `CLOCKLOSS_RUNS` set to each corner, on
the design of commit 7c5e426 (the clock-loss timer in kv_top; later commits change no circuit or RTL
that acts in this run). Every run printed clockloss_ok = 1.

| figure | hi tt | lo tt | hi ss_hot | lo ss_hot | hi ff_cold | lo ff_cold | hi ss_cold | lo ss_cold |
|---|---|---|---|---|---|---|---|---|
| READY falls after the hold starts (ns, 150 to 700) | 281.6 | 282.1 | 310.0 | 310.0 | 257.3 | 257.9 | 333.5 | 332.0 |
| sw_en falls after READY (ns) | 0.28 | 0.38 | 0.06 | 0.06 | 0.24 | 0.20 | 0.37 | 0.03 |
| VPA's largest deviation from 0.9 V (mV, limit 20) | 8.16 | 8.75 | 8.15 | 7.26 | 7.88 | 9.85 | 7.05 | 6.26 |
| VSW lowest through the loss (V) | -0.104 | -0.029 | -0.108 | 0.005 | -0.070 | -0.087 | -0.036 | 0.006 |
| VSW highest through the loss (V) | 0.895 | 0.895 | 0.896 | 1.687 | 0.894 | 0.894 | 0.896 | 2.18 |
| inductor current at the end of the loss (mA) | -7.03 | -7.03 | -5.89 | -5.89 | -8.88 | -8.88 | -6.54 | -6.54 |
| sw_en back after CLK returns (ns) | 276.5 | 326.5 | 276.9 | 326.9 | 276.3 | 326.3 | 277.0 | 327.0 |
| READY back after CLK returns (us) | 1.076 | 1.126 | 1.077 | 1.127 | 1.076 | 1.126 | 1.077 | 1.127 |
| VPA over the last microsecond (V) | 0.8965 | 0.8965 | 0.8970 | 0.8970 | 0.8956 | 0.8956 | 0.8970 | 0.8970 |
| ngspice transient time (s) | 645 | 651 | 588 | 579 | 719 | 718 | 523 | 523 |

VPA holds within 10 mV of the envelope through every loss, READY falls within 260-335 ns, and the
loop is ready again 1.1 us after CLK returns. Two findings stay open (doc/failures.md, notes 88 and
89):

- With CLK held low at ss_cold, VSW reaches 2.18 V for about 15 ns as the drain begins, above the
  2.01 V that the power-down rows allow. kv_ramp resets only on a CLK rise, so the ramp stops at its
  top, the low side stays on until LOST, and the inductor current reverses before the drain opens
  the low side into the damper.
- kv_drv's damper holds about -7 mA of inductor current for the whole loss (6.3 mW from VPA at
  0.9 V), because it stays on while ls_on is high.

No run was made at 1.4 V or under mismatch.
