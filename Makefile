# kenrail build and test

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON     ?= python3

.PHONY: netlist layout pictures crossings model sim test pytest signoff datasheet clean

# leaf-cell netlists from the schematics
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, so make it first.
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "ERROR: xschem wrote no netlist for $<"; exit 1; }

# Old .mag files are removed by each script before it runs.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(wildcard layout/*.tcl)

# drawn cells into build/layout
layout:
	@mkdir -p build/layout
	@set -e; for s in $(LAYOUTS); do \
	  echo "== magic $$s"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$s > build/layout/$$(basename $$s .tcl).log 2>&1; \
	  test -s build/layout/$$(basename $$s .tcl).gds || { echo "ERROR: $$s wrote no GDS"; exit 1; }; \
	done

# pictures: doc/img/CELL.png of each drawn cell, from its GDS
pictures: layout
	@for s in $(LAYOUTS); do $${PYTHON_EXE:-python3} layout/picture.py $$(basename $$s .tcl) || exit 1; done

# crossings: BENCH at the three crossing corners of signoff/crossings/CONFIG.toml, one run each;
# the tables go into doc/crossings.md with the date of the run
CROSSINGS  := kenrail_bias:bias_start kenrail_ea:ea_cell kenrail_cbuf:cbuf_cell kenrail:dc kenrail:wake
CROSSCORNERS := ss_cold_lo,ss_cold_hi,ff_hot_lo

crossings: netlist layout model
	@rm -rf build/crossings; mkdir -p build/crossings; \
	{ echo "# kenrail at the crossing corners"; echo; \
	  echo "Written by make crossings (a generated file; the Makefile is its generator), run of $$(date -u +%Y-%m-%d)."; \
	  echo "Corners: ss_cold_lo (ss, 1.62 V, -20 C, res and cap low), ss_cold_hi (ss, 1.98 V, -20 C, res and cap low),"; \
	  echo "ff_hot_lo (ff, 1.62 V, 85 C, res and cap high). Drawn cells are simulated from their extraction."; } > build/crossings/table.md; \
	for item in $(CROSSINGS); do \
	  cfg=$${item%%:*}; bench=$${item##*:}; out=build/crossings/$$cfg-$$bench; \
	  echo "== $$cfg $$bench"; \
	  signoff sim signoff/crossings/$$cfg.toml $$bench --corner $(CROSSCORNERS) --out $$out 2>&1 | tee $$out.log; \
	  test -s $$out/spec/table.md || { echo "ERROR: $$cfg $$bench wrote no table"; exit 1; }; \
	  { echo; echo "## $$cfg, bench $$bench"; echo; cat $$out/spec/table.md; } >> build/crossings/table.md; \
	done; \
	cp build/crossings/table.md doc/crossings.md

# Verilog-A model
# The old .osdi is removed first, because signoff runs a stale one silently.
model:
	@mkdir -p build/model
	rm -f build/model/kenrail.osdi
	openvaf model/kenrail.va -o build/model/kenrail.osdi
	@test -s build/model/kenrail.osdi || { echo "ERROR: openvaf wrote no build/model/kenrail.osdi"; exit 1; }

# datasheet: curves in doc/img and the results table in doc/datasheet.md, from the last
# whole signoff runs in build/signoff (make test), named by RUN
RUN        ?= signoff runs of $(shell date -u +%Y-%m-%d)

datasheet:
	$(PYTHON) doc/img/curves.py build/signoff/kenrail --name "$(RUN)"
	$(PYTHON) doc/results.py build/signoff --name "$(RUN)"

# main job: the wake bench at tt
sim: netlist model
	signoff sim signoff/kenrail.toml wake --corner tt

# measurement tests
pytest:
	$(PYTHON) -m pytest -q tests

# signoff run on every configuration; anything but PASS or OPEN stops
signoff: netlist layout model
	@set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
