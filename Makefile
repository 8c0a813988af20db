# Kabvolt: build, simulate and test.
#   make build                        xschem netlists of the leaf cells, kv_core's layout, the synthesized
#                                     sequencer and its SPICE netlist of kit cells
#   make sim BENCH=levels CORNER=tt   one bench at one corner, through `signoff sim`
#   make test                         tcltest, then `signoff run` on each configuration in signoff/
#   make blocks                       the design review's block benches (their figures are in the design review)
#   make flow                         the sequencer through ORFS (sky130hd), then its slack and routing figures
#   make clockloss                    design-review R8: CLK held high, then low, for 2 us while the loop runs
#   make currents                     kv_core's rail-joint currents for the layout (layout/currents.tcl)
SHELL := /bin/bash
export TMPDIR := /tmp
CELLS := kv_ota kv_buf kv_sense kv_integ kv_ramp kv_cmp kv_drv kv_bias kv_clkdet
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
# The configurations run side by side (the core's runs fill the cores while the whole loop's
# longest runs finish); each log is printed whole once all have ended.
signoff: build
	@mkdir -p build/logs; rc=0; pids=; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run $$c > build/logs/signoff_$$n.log 2>&1 & pids="$$pids $$!:$$n"; done; \
	for p in $$pids; do wait $${p%%:*} || rc=1; done; \
	for p in $$pids; do echo "== signoff run signoff/$${p##*:}.toml"; cat build/logs/signoff_$${p##*:}.log; done; \
	exit $$rc

# The sequencer through the stock OpenROAD flow, into build/seq_flow/; prints worst_slack_ns and violations.
.PHONY: flow
flow:
	tclsh flow/seq_flow.tcl

# The design review's block runs (the design review records their figures, failures too):
# DECK:CORNER pairs, each run by scripts/simblock.tcl into build/blocks/, its log kept there.
# `make crossings` runs the same way at the crossed corners (x_*).
BLOCK_RUNS := buf_dc:ss_cold core_zout:tt core_zout:ss_cold core_zout:ss_hot core_zout:ff_cold \
  core_tran:ss_hot core_en:tt core_en:ss_hot core_en:ss_cold core_en:ff_cold core_pd:tt \
  sense_dc:ss_cold sense_dc:ff_cold sense_loop:tt sense_loop:ss_hot core_margin:tt core_margin:x_ff_hot_lv \
  core_ramp:tt cmp_delay:ss_cold cmp_delay:ff_cold \
  drv_ron:ss_hot drv_drain:tt drv_drain:ss_hot drv_drain:ff_cold drv_pulse:tt drv_feed:tt \
  drv_pd:tt integ_ac:tt integ_ac:ss_hot ramp:tt bias_dc:tt \
  seq_step:tt seq_step:ss_cold seq_step:ss_hot seq_step:ff_cold
# The crossings that the specification's ranges allow: each block's shortest bench.
CROSS_DECKS := buf_dc core_zout core_en sense_dc cmp_delay drv_ron ramp integ_ac bias_dc seq_step
CROSS_RUNS := $(foreach c,x_ff_hot_lv x_ss_cold_rl x_ss_hot_rl x_ff_cold_rh x_ff_hot_rh,\
  $(foreach d,$(CROSS_DECKS),$(d):$(c)))
.PHONY: crossings
crossings: BLOCK_RUNS := $(CROSS_RUNS)
crossings: blocks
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
# The script reads each device's size and terminals from the core's netlists.
build/layout/kv_core.gds: layout/kv_core.tcl layout/kv_procs.tcl layout/currents.tcl spice/kv_core.spice \
  build/xschem/kv_ota.spice build/xschem/kv_buf.spice build/xschem/kv_sense.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kv_core.tcl > build/layout.log 2>&1 < /dev/null
	@grep -q "^kv_core: " build/layout.log || { tail -20 build/layout.log; exit 1; }
# The whole-loop benches' extracted core: capacitance only, parallel fingers merged.
build/layout/kv_core_ext.spice: build/layout/kv_core.gds layout/kv_core_ext.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kv_core_ext.tcl > ext.log 2>&1 < /dev/null
	@grep -q "^kv_core_ext: written" build/layout/ext.log || { tail -20 build/layout/ext.log; exit 1; }

# The rail joints' worst currents (layout/currents.tcl, read by the layout script): kv_core's
# schematic operating points at ff_cold, ss_hot and tt (benches/blocks/core_em.sp). Rerun after a
# change of the core's devices or floorplan; not part of CI.
.PHONY: currents
currents: build
	@mkdir -p build/em; for c in ff_cold ss_hot tt; do \
	  tclsh scripts/simblock.tcl benches/blocks/core_em.sp $$c build/em/$$c > build/em/$$c.log 2>&1 \
	    || { echo "core_em at $$c failed (build/em/$$c.log)"; exit 1; }; done
	tclsh scripts/em_currents.tcl build/em/ff_cold build/em/ss_hot build/em/tt > build/em/currents.tcl
	mv build/em/currents.tcl layout/currents.tcl

# The layout picture in doc/ (KLayout's Python with the kit's layer colours); not part of CI.
.PHONY: png
png: build/layout/kv_core.gds
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py build/layout/kv_core.gds doc/kv_core_layout.png

# Long records on the real-number model, with the parameters that the model bench fits at tt
# (one run of the bench, about 8 minutes). `make effcurve` adds the transistors' efficiency at
# 0.3, 0.9 and 1.4 V from benches/eff.sp (three whole-loop runs, two at a time).
MODEL_TT := build/model/tt/params.txt
.PHONY: track effcurve
$(MODEL_TT):
	@mkdir -p build/model/tt
	signoff sim signoff/kabvolt.toml model --corner tt --out build/model/sim_tt > build/model/sim_tt.log
	cp build/model/sim_tt/spec/model/tt/params.txt $@
# The logic bench's parameters: the model bench's fit at tt, with the header that says so.
model/params_tt.txt: $(MODEL_TT)
	{ echo "# generated by scripts/model_bench.tcl: the model bench's fit at tt (make model/params_tt.txt), read by the"; \
	  echo "# logic bench scripts/seq_tb.tcl"; cat $<; } > $@
track: $(MODEL_TT)
	tclsh scripts/model_records.tcl track $(MODEL_TT) build/model_track.txt
	cat build/model_track.txt
# The efficiency row's limit is for 1.4 V, so `signoff sim` exits non-zero for the lower levels;
# the three runs are then required by name in its log instead.
effcurve: $(MODEL_TT)
	tclsh scripts/model_records.tcl effcurve $(MODEL_TT) build/model_effcurve.txt
	signoff sim signoff/kabvolt.toml eff --corner tt --at lv=0.3,0.9,1.4 --samples 0 -j 2 --out build/model/eff_tt \
	  > build/model/eff_tt.log || true
	for l in 0.3 0.9 1.4; do grep -q "^eff tt lv=$$l: .*efficiency_pct=" build/model/eff_tt.log \
	  || { echo "effcurve: no transistor run at $$l V (build/model/eff_tt.log)" >&2; exit 1; }; done
	tclsh scripts/model_records.tcl eff_transistors build/model/eff_tt build/model_effcurve.txt
	cat build/model_effcurve.txt

# Design-review R8, the whole loop through a clock loss (about 11 minutes a run, so not in CI):
# HOLD_CORNER runs, CLK held hi or lo, each through `signoff sim` (kv_core extracted, as in the
# other whole-loop runs) into build/clockloss/HOLD_CORNER/, two at a time. The target fails
# unless every run printed clockloss_ok = 1.
CLOCKLOSS_RUNS ?= hi_tt lo_tt
.PHONY: clockloss FORCE
clockloss: build
	@mkdir -p build/clockloss; rc=0; \
	$(MAKE) --no-print-directory -k -j2 $(CLOCKLOSS_RUNS:%=clockloss-%) || rc=1; \
	for n in $(CLOCKLOSS_RUNS); do d=$$(echo build/clockloss/$$n/spec/clockloss/*); \
	  echo "== clockloss, CLK held $${n%%_*}, corner $${n#*_}"; \
	  grep -hE '^[a-z_0-9]+ = ' $$d/post.log | sed 's/^/   /'; \
	  grep -h 'Transient analysis time' $$d/run.log | sed 's/^/   /'; \
	  grep -q '^clockloss_ok = 1$$' $$d/post.log || { echo "   FAILED (see build/clockloss/$$n.log)"; rc=1; }; \
	done; exit $$rc
clockloss-%: FORCE
	@hold=$(firstword $(subst _, ,$*)); corner=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	case $$hold in hi) at= ;; lo) at='--at ckhi=0' ;; *) echo "clockloss: hold '$$hold' is neither hi nor lo" >&2; exit 2 ;; esac; \
	rm -rf build/clockloss/$*; \
	signoff sim signoff/kabvolt.toml clockloss --corner $$corner $$at --out build/clockloss/$* \
	  > build/clockloss/$*.log 2>&1
FORCE:

# The datasheet's plots (doc/plot_*.png): the transistors' ripple and wake-up at tt, and the model's
# long records. gnuplot (Debian's gnuplot-nox) is installed when missing.
.PHONY: records plots
records: build/records/ripple_tt.txt build/records/wake_tt.txt
build/records/%_tt.txt: | build
	@mkdir -p build/records
	signoff sim signoff/kabvolt.toml $* --corner tt --out build/records/$*_tt > build/records/$*_tt.log
	cp build/records/$*_tt/spec/$*/tt/$*.txt $@
plots: records track effcurve
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	gnuplot -e "rec='build'" doc/plots.gp
