# Design failures

Each failure met while designing Kabvolt: what failed, its cause, its fix. Runs are named by the
bench and corner that showed them (block benches in benches/blocks/ run with scripts/simblock.tcl;
whole-loop benches through `signoff sim signoff/kabvolt.toml BENCH --corner C`). All figures here
are from the schematic.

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
