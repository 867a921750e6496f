# =============================================================================
# Makefile  Pemcas benches, tests and sign-off
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: stage test pytest signoff pending clean

# gain-of-two stage at typical, both modes, and its plot
stage:
	signoff sim signoff/pemcas.toml settle --corner tt
	$(PYTHON) -m pemcas.plot build/signoff/pemcas.sim.settle/spec/settle doc/stage_tt.png

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
