Design review
=============

The plan was reviewed before any circuit (findings R1 to R12), a second reading of the plan added
two cases (S1, S2), and the first whole circuit was reviewed from its netlists and from the
waveforms of a clean-clone CI run (C1 to C10). The crossed corners (X) are the block benches run
at the crossings that the specification's ranges allow. Each row gives the failing case, its
severity, the fix or the reason for none, and the run or test that covers it with its figure.

Severity: *high* breaks a locked row at some corner or lets a broken circuit pass; *medium* breaks
a budget of the plan or a row of the project's own; *low* costs margin or run time.

Where the figures come from:

- Whole-loop rows: `signoff run signoff/kabvolt.toml`, run in the work tree on the design of this
  landing (named "sign-off run" below; CI runs the same command on a clean clone) and
  `signoff sim signoff/kabvolt.toml BENCH --corner C`. The core is simulated extracted (capacitance
  only) in every whole-loop bench; the stability bench opens the schematic's loops.
- kv_core alone, extracted: `signoff run signoff/kv_core.toml`.
- Block benches: `tclsh scripts/simblock.tcl benches/blocks/DECK.sp CORNER`, schematic, which
  applies the corner's devices, supply, temperature and resistor and capacitor corners as signoff
  does. Crossed corners: x_ff_hot_lv (ff, 1.71 V, 85 C, low R and C), x_ss_cold_rl and
  x_ss_hot_rl (ss, 1.71 V, -40 or 85 C, low), x_ff_cold_rh (ff, 1.89 V, -40 C, high) and
  x_ff_hot_rh (ff, 1.71 V, 85 C, high). `make blocks` reruns the list in the Makefile.
- Figures marked "lead's run" come from the scratch runs written up in the design failures notes
  (their circuits and settings are given there).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test, figure
@@ROWS@@
