# atrelo: build, sign-off and the specification's commands.

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PDK       := ihp-sg13g2
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG    := signoff/atrelo.toml
CORE      := signoff/lim_core.toml
# the drawn leaf cells besides the core: layout/<cell>.tcl, each with signoff/<cell>.toml
DRAWN     := sfbuf lim_det os_loop seq_pwr lim_rep bias rssi_iv
# those the block's configuration simulates with their parallel fingers merged (the core's too)
MERGED    := sfbuf lim_det bias rssi_iv
CELLS     := lim_stage lim_rect os_loop rssi_iv sfbuf bias lim_det seq_pwr lim_rep
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CORNERS   := tt ss_hot ss_cold ff_hot
SPEED     ?= fast
comma     := ,
space     := $(empty) $(empty)
export PDK_ROOT PDK FLOW_HOME

.PHONY: all netlist rtl draw layout flow test typ wake core-layout mismatch mismatch-reading model sweep-range datasheet clean

all: netlist rtl

# xschem netlists each leaf schematic as a subcircuit (top_is_subckt); runs started
# together need undo_type memory, and xschem wants a ~/.xschem folder (kit notes)
netlist: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*; see build/xschem/$*.log"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem: a symbol is missing in $*"; exit 1; }

# the top level with each block's vdd on its own 0 V source, for ipd's breakdown by block
netlist: build/spice/atrelo_split.spice
build/spice/atrelo_split.spice: spice/atrelo.spice scripts/split_supply.py
	@mkdir -p build/spice
	python3 scripts/split_supply.py $< $@

# the sequencer's simulation model for ngspice's d_cosim: a vvp from Icarus 13, the version
# of ngspice's libvvp.so (a vvp from another major version is refused at load)
IVERILOG ?= iverilog
rtl: build/rtl/wake_seq.vvp
build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/rtl
	@case "$$($(IVERILOG) -V 2>&1)" in *"version 13."*) ;; *) echo "rtl: Icarus 13 is needed (d_cosim's libvvp)"; exit 1;; esac
	$(IVERILOG) -g2012 -Wall -s wake_seq -o $@ $<

# every drawn cell's GDS (Magic, about a second each), and the core's extraction with parallel
# fingers merged, which the block's configuration simulates
draw: netlist
	bash layout/core_layout.sh gds
	signoff extract $(CORE) lim_core
	python3 layout/merge_parallel.py build/extracted/lim_core.spice build/layout/lim_core_merged.spice
	@for c in $(DRAWN); do bash layout/cell_layout.sh $$c || exit 1; done
	@for c in $(MERGED); do signoff extract signoff/$$c.toml $$c >/dev/null || exit 1; \
	  python3 layout/merge_parallel.py build/extracted/$$c.spice build/layout/$${c}_merged.spice || exit 1; done
	@$(MAKE) --no-print-directory build/layout/rssi_iv_brk.spice

# the drawn rssi_iv with its floor loop opened at the replica's gate, for the stab bench (made from
# the cell's merged extraction, so it cannot go stale: the replica is the NMOS fa-flr-frs)
build/layout/rssi_iv_brk.spice: build/layout/rssi_iv_merged.spice
	sed -e 's/^\.subckt rssi_iv \(.*\)$$/.subckt rssi_iv_brk \1 flr rpg/' -e 's/^\(X[^ ]* fa\) flr frs /\1 rpg frs /' $< >$@
	@test "$$(grep -c '^X[^ ]* fa rpg frs ' $@)" = 1 && grep -q '^.subckt rssi_iv_brk .* flr rpg$$' $@ || { echo "rssi_iv_brk: the replica fa-flr-frs not found once in $<"; rm -f $@; exit 1; }


# every drawn cell, then its DRC (the kit's KLayout deck), LVS (Magic and netgen) and capacitance
# extraction, by signoff (signoff run --only drc,lvs,pex of each cell's configuration)
layout: draw
	@rc=0; signoff run $(CORE) --only drc,lvs,pex --out build/layout/check_lim_core >build/layout/check_lim_core.log 2>&1 || rc=1; \
	  echo "lim_core: $$(tail -n 1 build/layout/check_lim_core.log)"; \
	  for c in $(DRAWN); do bash layout/cell_layout.sh $$c check >/dev/null || rc=1; echo "$$c: $$(tail -n 1 build/layout/check_$$c.log)"; done; \
	  exit $$rc

# the sequencer through the stock OpenROAD-flow-scripts flow (ihp-sg13g2, 8 MHz, slow and fast
# corners) into build/flow/, with its transistor netlist for the power-down bench; about two
# minutes on two cores. The flow bench reads its results, as the benches read the extraction.
flow:
	bash flow/run.sh

# the whole sign-off, as CI runs it: each drawn cell's configuration, then the block's
test: netlist rtl draw flow
	@rc=0; for c in $(CORE) $(DRAWN:%=signoff/%.toml) $(CONFIG); do \
	  t=$$SECONDS; signoff run $$c || rc=1; echo "$$c: signoff run took $$((SECONDS - t)) s"; done; \
	  exit $$rc

# the whole block at typical: a 2 MHz tone from 1 kOhm stepped in 10 dB levels
typ: netlist rtl draw
	signoff sim $(CONFIG) typ --corner tt --out build/typ
	@cat build/typ/spec/typ/tt/post.log

# enable edge to a valid RSSI, at each corner: SPEED=fast is the wake bench of the sign-off,
# SPEED=slow the slow-mode one (signoff/commands.toml: no row judges it; about 10 minutes)
wake: netlist rtl draw
	@case "$(SPEED)" in fast|slow) ;; *) echo "SPEED is fast or slow"; exit 2;; esac
	@if [ "$(SPEED)" = fast ]; then \
	  signoff sim $(CONFIG) wake --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 4 --out build/wake; \
	else \
	  signoff sim signoff/commands.toml wake_slow --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 4 --out build/wake_slow; \
	fi

# the drawn core: Magic draws it, then DRC, LVS, extraction and the extracted bench, each
# figure printed with its view (signoff/lim_core.toml)
core-layout: netlist
	bash layout/core_layout.sh
# 30 fixed-seed mismatch samples of the conformance run at tt (outside CI: about 45 minutes
# on 8 cores); the spread of err_db and of the slope is printed
mismatch: netlist rtl draw
	signoff sim $(CONFIG) conform --corner tt --samples 30 -j 8 --out build/mismatch
	python3 scripts/mismatch_summary.py build/mismatch/spec

# 30 fixed-seed mismatch samples of the reading at tt, 27 C (outside CI: about 30 minutes on 8
# cores); the spread of the reading's distance from the nominal line
mismatch-reading: netlist rtl draw
	signoff sim $(CONFIG) reading --corner tt --samples 30 -j 8 --out build/mismatch_reading
	python3 scripts/mismatch_summary.py build/mismatch_reading/spec reading

# the real-number model against the transistors at each corner: the model bench fits the model's
# parameters from block benches at the corner, runs the model and its own transistor run over
# the same levels (about 3 minutes a corner, two corners at a time), then a table per corner
model: netlist rtl draw
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out build/model
	python3 scripts/model_table.py build/model $(CORNERS)

# the model's full transfer curve at typical, 1 uV to 1 V rms in 1 dB steps, with its fitted
# line and +-1 dB range: build/model_range_tt.csv and doc/model_range.png
sweep-range: netlist rtl draw
	signoff sim $(CONFIG) model --corner tt --out build/sweep_range
	python3 scripts/sweep_range.py build/sweep_range tt

# the datasheet's plots and row table from a sign-off run's folder (the CI run's, by default
# this tree's last `make test`), whose model bench gives the model's curves; RUN_NAME is how the
# datasheet cites it
RUN      ?= build/signoff/atrelo
RUN_NAME ?= the sign-off run in $(RUN)
datasheet:
	python3 scripts/datasheet.py $(RUN) --run "$(RUN_NAME)" --model $(RUN)

clean:
	rm -rf build
