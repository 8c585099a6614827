# nelquad make targets

CORNER ?= tt
MODE ?= full
BLOCK ?= qvco
CONFIG := signoff/nelquad.toml
CORNERS := tt ss ff
MODES := full half
BLOCKS := qvco halfrate pfdcp loop modes
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export TIMEFORMAT := %R s elapsed, %U s user CPU, %S s system CPU

# the drawn core's extraction, which every bench of the quadrature core simulates
DRAWN := build/layout/qvco_extracted.spice

bench_qvco := tuning core
bench_halfrate := halfrate
bench_pfdcp := pfdcp
bench_loop := loop
bench_modes := modes
PROGRESS := $(CURDIR)/build/progress.log
CROSSED := benches/crossed.toml
CROSSED_CORNERS := ss_cold ff_hot ss_bcs ff_wcs
CROSSED_SEEDED := core halfrate vwin
CROSSED_NOMINAL := tuning pfdcp modes model
# three bench runs side by side, one ngspice run each
CROSSED_JOBS := 3

# Follow the benches' progress file while a command runs, and keep the command's status.
define watched
	@mkdir -p build; : > $(PROGRESS); tail -n +1 -f $(PROGRESS) & follower=$$!; \
	export NQ_PROGRESS=$(PROGRESS); ( $(1) ); status=$$?; \
	sleep 1; kill $$follower; exit $$status
endef

.PHONY: help loop bench model noise logic logic-sweep flow crossed drift layout layout-build test unit signoff pending cpu verdicts check-corner check-mode check-block

help:
	@echo "make loop [CORNER=tt|ss|ff] [MODE=full|half]"
	@echo "make bench BLOCK=qvco|halfrate|pfdcp|loop|modes [CORNER=...]"
	@echo "make model [CORNER=tt|ss|ff]   fits, linear loop, lock on the model, then the logic bench"
	@echo "make noise [CORNER=tt|ss|ff]   jitter budget: impulse sensitivity, .noise of every block, the loop's shaping"
	@echo "make logic     controller logic bench on the model and its reset test"
	@echo "make logic-sweep  lock from reset over 5.62 to 5.90 GHz and the bands' hold points"
	@echo "make flow      controller through the OpenROAD flow, slack at slow and fast, violations"
	@echo "make crossed   the short benches at the crossed corners, summary in build/crossed/summary.md"
	@echo "make drift     frequency drift over -40 to 105 C and supply pushing at the lock points"
	@echo "make layout    draws and extracts the quadrature core into build/layout/, runs DRC and LVS,"
	@echo "               and prints its area and each tank node's wiring capacitance"
	@echo "make layout-build  draws and extracts the quadrature core only"
	@echo "make test      unit tests, signoff run on every configuration, open items"

check-corner:
	@$(if $(filter $(CORNER),$(CORNERS)),true,echo "unknown CORNER '$(CORNER)': valid corners are $(CORNERS)"; exit 2)

check-mode:
	@$(if $(filter $(MODE),$(MODES)),true,echo "unknown MODE '$(MODE)': valid modes are $(MODES)"; exit 2)

check-block:
	@$(if $(filter $(BLOCK),$(BLOCKS)),true,echo "unknown BLOCK '$(BLOCK)': valid blocks are $(BLOCKS)"; exit 2)

loop: check-corner check-mode $(DRAWN)
	$(call watched,NQ_MODE=$(MODE) signoff sim $(CONFIG) loop --corner $(CORNER))

# the model bench writes its fit file in its run folder; the logic bench runs even when a row misses
model: check-corner $(DRAWN)
	@status=0; echo "== bench model at $(CORNER)"; \
	signoff sim $(CONFIG) model --corner $(CORNER) || status=1; \
	echo "== logic bench"; \
	$(MAKE) --no-print-directory logic || status=1; exit $$status

# the bench writes its budget table and phase-noise plot into its run folder
NOISE_RUN = build/signoff/nelquad.sim.noise/spec/noise/$(CORNER)
noise: check-corner $(DRAWN)
	$(call watched,signoff sim $(CONFIG) noise --corner $(CORNER))
	@cat $(NOISE_RUN)/budget.txt
	@cp $(NOISE_RUN)/phase_noise.png build/phase_noise_$(CORNER).png
	@echo "phase noise by source in build/phase_noise_$(CORNER).png"

bench: check-block check-corner $(DRAWN)
	$(call watched,for name in $(bench_$(BLOCK)); do \
		echo "== bench $$name at $(CORNER)"; \
		signoff sim $(CONFIG) $$name --corner $(CORNER) || exit 1; \
	done)

logic:
	$(PYTHON) benches/logic.py

logic-sweep:
	$(PYTHON) benches/logic.py --sweep

flow:
	$(PYTHON) benches/flow.py

# Only the benches with seeded rows get --samples, because signoff runs every bench it is given on
# every seed. The summary keeps signoff's figure line for each bench and corner, and its row tables.
crossed: $(DRAWN)
	@mkdir -p build/crossed; status=0; corners=$$(echo $(CROSSED_CORNERS) | tr ' ' ','); \
	for group in seeded nominal; do \
		if [ $$group = seeded ]; then benches="$(CROSSED_SEEDED)"; samples=2; \
		else benches="$(CROSSED_NOMINAL)"; samples=0; fi; \
		echo "== crossed corners, $$benches"; \
		NQ_JOBS=1 signoff sim $(CROSSED) $$benches --corner $$corners --samples $$samples \
			-j $(CROSSED_JOBS) --out build/crossed/$$group 2>&1 | tee build/crossed/$$group.log \
			|| status=1; \
	done; \
	{ echo "# Crossed corners"; echo; echo "## Figures"; echo; \
		grep -hE "^[a-z]+ [a-z_]+( mismatch)?: " build/crossed/seeded.log build/crossed/nominal.log \
			| sort | sed 's/^/- /'; \
		for group in seeded nominal; do echo; echo "## Rows, $$group benches"; echo; \
			cat build/crossed/$$group/spec/table.md 2>/dev/null || echo "no table: see build/crossed/$$group.log"; \
		done; } > build/crossed/summary.md; \
	echo "summary in build/crossed/summary.md"; exit $$status

drift: $(DRAWN)
	@mkdir -p build/drift; \
	NQ_JOBS=1 signoff sim $(CROSSED) drift --corner tt,ss,ff -j $(CROSSED_JOBS) \
		--out build/drift/signoff 2>&1 | tee build/drift/drift.log

# The benches simulate Magic's extraction with each device's fingers merged, as the schematic
# writes them, and the tank bench simulates signoff's resistance extraction.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT := $(or $(PYTHON_EXE),python3)
LAYOUT := build/layout
TANK_NODES := ip in qp qn

# signoff's resistance extraction refuses a layout that does not match its schematic. Such a layout
# still builds without it, because signoff counts a fault whose build fails as not caught, and
# make layout then stops on the missing netlist.
layout-build:
	@rm -rf $(LAYOUT); mkdir -p $(LAYOUT)
	cd $(LAYOUT) && QVCO_OUT=$(CURDIR)/$(LAYOUT)/qvco.gds QVCO_EXTRACT=magic.spice \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/qvco.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	@grep "^qvco area" $(LAYOUT)/magic.log
	$(PYTHON_KLAYOUT) layout/extblock.py $(LAYOUT)/qvco.gds
	$(PYTHON) layout/merge.py $(LAYOUT)/magic.spice $(LAYOUT)/qvco_extracted.spice
	sed 's/^extracted = .*/parasitics = "rc"/' signoff/qvco.toml > $(LAYOUT)/qvco_rc.toml
	@grep -q '^parasitics = "rc"' $(LAYOUT)/qvco_rc.toml \
		|| { echo "no extracted line to replace in signoff/qvco.toml"; exit 1; }
	@if signoff extract $(LAYOUT)/qvco_rc.toml qvco --to $(LAYOUT)/rc --out $(LAYOUT)/rc/signoff \
		> $(LAYOUT)/rc.log 2>&1; then \
		$(PYTHON) layout/varactors.py $(LAYOUT)/rc/qvco.spice $(LAYOUT)/qvco_rc.spice; \
	else \
		cat $(LAYOUT)/rc.log; echo "no resistance extraction: $(LAYOUT)/qvco_rc.spice is not written"; \
	fi

$(DRAWN): layout/qvco.tcl layout/extblock.py layout/merge.py layout/varactors.py benches/tank.py cells/qvco.spice
	$(MAKE) --no-print-directory layout-build

layout: layout-build
	signoff run signoff/qvco.toml --only drc,lvs --out $(LAYOUT)/signoff
	@test -f $(LAYOUT)/qvco_rc.spice || { echo "$(LAYOUT)/qvco_rc.spice is missing"; exit 1; }
	@grep "^qvco area" $(LAYOUT)/magic.log
	$(PYTHON) layout/wiring.py $(LAYOUT)/qvco_extracted.spice $(TANK_NODES)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		{ time signoff run $$config 2>&1 | tee build/$$name.signoff.log; } 2> build/$$name.time \
			|| status=1; \
	done; exit $$status

cpu:
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(PYTHON) benches/cpu.py build/signoff/$$name || status=1; \
		echo "signoff run $$config, whole process: $$(cat build/$$name.time 2>/dev/null || echo 'no time recorded')"; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# repeat each configuration's last line, so the log ends in the verdicts
verdicts:
	@echo "== verdicts"
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config:"; \
		tail -n 1 build/$$name.signoff.log 2>/dev/null || echo "no verdict: build/$$name.signoff.log is missing"; \
	done

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory cpu || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory verdicts; exit $$status
