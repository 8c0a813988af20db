# Kabvolt: build, simulate and test.
#   make build                        xschem netlists of the leaf cells, kv_core's layout, the synthesized
#                                     sequencer and its SPICE netlist of kit cells
#   make sim BENCH=levels CORNER=tt   one bench at one corner, through `signoff sim`
#   make test                         tcltest, then `signoff run` on each configuration in signoff/
#   make blocks                       the design review's block benches (recorded in docs/design-review.md)
SHELL := /bin/bash
export TMPDIR := /tmp
CELLS := kv_ota kv_buf kv_sense kv_integ kv_ramp kv_cmp kv_drv kv_bias
XSCHEM_NETS := $(patsubst %,build/xschem/%.spice,$(CELLS))
# xschem wants a writable ~/.xschem; CI runs with an empty HOME.
XHOME := $(CURDIR)/build/xhome
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= levels
CORNER ?= tt

.PHONY: build netlist seq sim test tcltest signoff blocks clean
build: netlist seq layout

netlist: $(XSCHEM_NETS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# The sequencer: Yosys to sky130_fd_sc_hd, then a SPICE netlist of the kit's cells.
seq: build/seq/kv_seq.spice
# A Yosys script expands no environment variable: the typical Liberty is linked into build/seq.
build/seq/kv_seq_syn.v: rtl/kv_seq.sv flow/seq_synth.ys
	@mkdir -p build/seq
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/hd_tt.lib
	yosys -q -l build/seq/synth.log -s flow/seq_synth.ys
build/seq/kv_seq.spice: build/seq/kv_seq_syn.v scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl build/seq/kv_seq_syn.v $@

sim: build
	signoff sim signoff/kabvolt.toml $(BENCH) --corner $(CORNER)

test: tcltest signoff
tcltest:
	tclsh tests/all.tcl
signoff: build
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# The design review's block runs (docs/design-review.md records their figures, failures too):
# DECK:CORNER pairs, each run by scripts/simblock.tcl into build/blocks/, its log kept there.
BLOCK_RUNS := buf_dc:ss_cold core_zout:ss_hot core_zout:tt sense_dc:ss_cold sense_dc:ff_cold \
  cmp_delay:ss_cold cmp_delay:ff_cold drv_ron:ss_hot drv_drain:tt drv_drain:ss_hot \
  drv_drain:ff_cold core_ramp:tt core_ramp:ss_cold integ_ac:tt integ_ac:ss_hot ramp:tt \
  bias_dc:tt core_tran:tt
blocks: build
	@mkdir -p build/blocks; rc=0; for r in $(BLOCK_RUNS); do d=$${r%%:*}; c=$${r##*:}; \
	  echo "== $$d at $$c"; \
	  tclsh scripts/simblock.tcl benches/blocks/$$d.sp $$c build/blocks/$${d}_$$c \
	    > build/blocks/$${d}_$$c.log 2>&1 || { echo "   FAILED (see build/blocks/$${d}_$$c.log)"; rc=1; }; \
	  grep -E '^[a-z_0-9]+ = ' build/blocks/$${d}_$$c.log | sed 's/^/   /'; done; exit $$rc

clean:
	rm -rf build

# kv_core's layout: Magic with the kit's device generators, into build/layout/ (GDS and .mag).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout: build/layout/kv_core.gds build/layout/kv_core_ext.spice
build/layout/kv_core.gds: layout/kv_core.tcl layout/kv_procs.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kv_core.tcl > build/layout.log 2>&1 < /dev/null
	@grep -q "^kv_core: " build/layout.log || { tail -20 build/layout.log; exit 1; }
# The whole-loop benches' extracted core: capacitance only, parallel fingers merged.
build/layout/kv_core_ext.spice: build/layout/kv_core.gds layout/kv_core_ext.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kv_core_ext.tcl > ext.log 2>&1 < /dev/null
	@grep -q "^kv_core_ext: written" build/layout/ext.log || { tail -20 build/layout/ext.log; exit 1; }
