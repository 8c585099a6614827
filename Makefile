# nelquad make targets

CORNER ?= tt
MODE ?= full
BLOCK ?= qvco
CONFIG := signoff/nelquad.toml
CORNERS := tt ss ff
MODES := full half
BLOCKS := qvco halfrate pfdcp loop
PYTHON ?= python3

bench_qvco := tuning core
bench_halfrate := halfrate
bench_pfdcp := pfdcp
bench_loop := loop

.PHONY: help loop bench test unit signoff pending cpu check-corner check-mode check-block

help:
	@echo "make loop [CORNER=tt|ss|ff] [MODE=full|half]"
	@echo "make bench BLOCK=qvco|halfrate|pfdcp|loop [CORNER=...]"
	@echo "make test      unit tests, signoff run on every configuration, open items"

check-corner:
	@$(if $(filter $(CORNER),$(CORNERS)),true,echo "unknown CORNER '$(CORNER)': valid corners are $(CORNERS)"; exit 2)

check-mode:
	@$(if $(filter $(MODE),$(MODES)),true,echo "unknown MODE '$(MODE)': valid modes are $(MODES)"; exit 2)

check-block:
	@$(if $(filter $(BLOCK),$(BLOCKS)),true,echo "unknown BLOCK '$(BLOCK)': valid blocks are $(BLOCKS)"; exit 2)

loop: check-corner check-mode
	NQ_MODE=$(MODE) signoff sim $(CONFIG) loop --corner $(CORNER)

bench: check-block check-corner
	@for name in $(bench_$(BLOCK)); do \
		echo "== bench $$name at $(CORNER)"; \
		signoff sim $(CONFIG) $$name --corner $(CORNER) || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

cpu:
	@$(PYTHON) benches/cpu.py build/signoff

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory cpu || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status
