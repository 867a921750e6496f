# =============================================================================
# Makefile  Pemcas benches, tests and sign-off
# =============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
MAGIC   ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := build/gds/pemcas_cmfb.gds

.PHONY: stage layout plot test pytest signoff pending clean

# gain-of-two stage at typical, both modes, and its plot
stage:
	signoff sim signoff/pemcas.toml settle --corner tt
	$(PYTHON) -m pemcas.plot build/signoff/pemcas.sim.settle/spec/settle doc/stage_tt.png

# drawn blocks, from their Magic scripts
layout: $(LAYOUTS)

# Magic ends a failed script with exit status 0, so the GDS is removed first
# and its absence afterwards is the failure.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< > build/$*.magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/$*.magic.log; echo "no $@" >&2; exit 1; }

# layout picture for the documents
plot: doc/pemcas_cmfb_layout.png

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
