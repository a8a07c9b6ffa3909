CELLS := reference input_stage summing_stage output_stage
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(SIGNOFF_CONFIGS))

.PHONY: all netlist layout extract plots datasheet typical test clean offset-budget

all: typical

netlist: $(NETLISTS)

# the top cell must come out as a real .subckt for the buffer to instantiate it
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(CELLS:%=build/layout/%.gds) build/layout/buffer.gds

build/layout/summing_stage.gds build/layout/output_stage.gds: layout/join_delay.tcl

# the whole buffer places the leaves' GDS as they are; its LEF comes with it
build/layout/buffer.gds: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# each leaf's extracted netlist with its fingers merged, which the buffer's benches simulate
extract: $(CELLS:%=build/extracted/%_merged.spice) build/extracted/buffer_merged.spice

build/extracted/%_merged.spice: build/layout/%.gds build/netlist/%.spice layout/merge_fingers.py
	signoff extract -D merged= signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

build/extracted/buffer.spice build/extracted/buffer_merged.spice &: build/layout/buffer.gds $(NETLISTS) cells/buffer.spice \
  layout/merge_fingers.py
	signoff extract -D merged= signoff/buffer_drawn.toml buffer
	python3 layout/merge_fingers.py build/extracted/buffer.spice build/extracted/buffer_merged.spice

# the datasheet's curves at tt, from one signoff sim of the benches that write them
plots: netlist layout extract $(CELLS:%=doc/plots/%_layout.png) doc/plots/buffer_layout.png
	@benches=$$(python3 analysis/plots.py benches) || exit 1; \
	echo "signoff sim signoff/buffer.toml $$benches --corner tt --samples 0 -j 3 --out build/plots"; \
	signoff sim signoff/buffer.toml $$benches --corner tt --samples 0 -j 3 --out build/plots || { echo "make plots: signoff sim failed, so no plot is drawn"; exit 1; }
	python3 analysis/plots.py draw build/plots doc/plots

doc/plots/%_layout.png: layout/plot.py build/layout/%.gds
	$(PYTHON_EXE) layout/plot.py build/layout/$*.gds $@

# the whole buffer with its ports named
doc/plots/buffer_layout.png: layout/plot.py build/layout/buffer.gds
	$(PYTHON_EXE) layout/plot.py build/layout/buffer.gds $@ --pins

clean:
	rm -rf build

SHELL := bash

# the whole buffer at the typical corner
typical: netlist extract
	signoff sim signoff/buffer.toml follow --corner tt
	signoff sim signoff/buffer.toml supply --corner tt

# the configurations run side by side, so that the leaves' short runs fill the cores that the buffer's longest
# runs leave idle; each log is printed whole once all have ended
test: netlist layout extract
	python3 -m pytest -q tests
	@for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "$$config: not signed off"; status=1; }; \
	done; exit $$status

# input-referred offset by matched group, for the design notes
offset-budget: netlist
	python3 analysis/offset_budget.py

# the datasheet's benches at every corner without mismatch, then its table of characteristics from what they
# printed; signoff sim also judges rows outside the corners they bind (supply_low at ff_hot), so its exit
# status is no gate here, and datasheet.py fails instead on any figure that a corner did not print
DATASHEET_BENCHES := follow error_sweep tracking stability settling supply startup model psrr swing output_current load_step \
  shutdown wake mode out_edge pins
datasheet: netlist layout extract
	@mkdir -p build/datasheet
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/buffer.toml $(DATASHEET_BENCHES) --corner $$corner --samples 0 -j 3 \
	    --out build/datasheet/$$corner > build/datasheet/$$corner.log 2>&1; \
	  echo "signoff sim at $$corner exited with $$?, see build/datasheet/$$corner.log"; \
	  signoff sim signoff/buffer_drawn.toml stability --corner $$corner --samples 0 \
	    --out build/datasheet/drawn_$$corner > build/datasheet/drawn_$$corner.log 2>&1; \
	  echo "signoff sim of the whole layout at $$corner exited with $$?, see build/datasheet/drawn_$$corner.log"; \
	done
	@for config in $(CELLS) buffer_drawn; do \
	  signoff run signoff/$$config.toml --only lvs,pex > build/datasheet/$$config.log 2>&1; \
	  echo "signoff run of $$config's LVS and extraction exited with $$?, see build/datasheet/$$config.log"; \
	done
	python3 analysis/datasheet.py build/datasheet doc/datasheet_table.rst build/signoff

# what an integrator places, in one folder. The hand-written netlist gets the leaves' netlists in place of its
# .include lines, so that it stands alone.
.PHONY: views
views: build/layout/buffer.gds build/extracted/buffer.spice $(NETLISTS) cells/buffer.spice cells/buffer.sym cells/buffer.v
	rm -rf build/views
	mkdir -p build/views
	cp build/layout/buffer.gds build/layout/buffer.lef cells/buffer.sym cells/buffer.v build/views/
	cp build/extracted/buffer.spice build/views/buffer_extracted.spice
	@(while IFS= read -r line; do \
	  case "$$line" in \
	    ".include ../build/netlist/"*) cat "$${line#.include ../}" || exit 1 ;; \
	    .include*) echo "views: cells/buffer.spice includes more than the leaves: $$line" >&2; exit 1 ;; \
	    *) printf '%s\n' "$$line" ;; \
	  esac; \
	done < cells/buffer.spice) > build/views/buffer.spice.part || { rm -f build/views/buffer.spice.part; exit 1; }
	mv build/views/buffer.spice.part build/views/buffer.spice
	@for file in datasheet.rst $$(sed -n 's/^\.\. \(include\|figure\|image\):: //p' doc/datasheet.rst); do \
	  install -D -m 644 doc/$$file build/views/datasheet/$$file || exit 1; \
	done
