# =============================================================================
# Makefile  Pemcas benches, tests and sign-off
# =============================================================================

PYTHON       ?= python3
PYTHON_EXE   ?= /opt/eda/bin/python3
KLAYOUT      ?= klayout
MAGIC        ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS      := $(wildcard signoff/*.toml)
CONFIGS      := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUT_CELLS := pemcas_core pemcas_cmfb
LAYOUTS      := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/pemcas_*.tcl))
OPENVAF      ?= openvaf
MODEL        := build/model/pemcas_ota.osdi

CROSSINGS_CONFIG  := crossings/pemcas_crossings.toml
CROSSINGS_BENCHES := gain settle startup
CROSSINGS_OPTIONS := -j 2 --samples 0
CROSSINGS_RUNS    := build/crossings

LINEARITY_CONFIG  := records/pemcas_linearity.toml
LINEARITY_CORNERS := tt ss_cold
LINEARITY_RUNS    := build/linearity
LINEARITY_SIM      = signoff sim $(LINEARITY_CONFIG) linearity --corner CORNER --samples 0 -j 1 --out $(LINEARITY_RUNS)/CORNER

DATASHEET_CONFIG  := signoff/pemcas.toml
DATASHEET_BENCHES := settle gain loop swing startup noise model
DATASHEET_OPTIONS := --samples 0 -j 2
DATASHEET_RUNS    := build/datasheet
DATASHEET_TYPICAL := signoff sim $(DATASHEET_CONFIG) $(DATASHEET_BENCHES) --corner tt $(DATASHEET_OPTIONS) --out $(DATASHEET_RUNS)/tt
DATASHEET_SWING   := signoff sim $(DATASHEET_CONFIG) swing --corner ss_cold $(DATASHEET_OPTIONS) --out $(DATASHEET_RUNS)/ss_cold

RECORDS_CONFIG    := records/pemcas_records.toml
MODE_CORNERS      := tt ss_cold ss_hot
MODE_RUNS         := build/mode_change

.PHONY: stage model model-cards layout plot net-pairs test pytest signoff pending layout-rules crossings linearity mode-change datasheet clean

# gain-of-two stage at typical, both modes, and its plot
stage: layout $(MODEL)
	signoff sim signoff/pemcas.toml settle --corner tt
	$(PYTHON) -m pemcas.plot build/signoff/pemcas.sim.settle/spec/settle doc/stage_tt.png

# Verilog-A model, which every simulation of the sign-off loads
model: $(MODEL)

$(MODEL): model/pemcas_ota.va
	@mkdir -p $(dir $@)
	@rm -f $@
	$(OPENVAF) $< -o $@
	@test -s $@ || { echo "no $@" >&2; exit 1; }

# the model fitted at every corner, as cards for users of the model
MODEL_CARDS_SIM := signoff sim signoff/pemcas.toml model --samples 0 -j 3 --out build/model_cards

model-cards: layout $(MODEL)
	@commit="$$($(PYTHON) -c 'from pemcas.crossings import commit_of; print(commit_of())')" || exit 1; \
	$(MODEL_CARDS_SIM); status=$$?; if [ $$status -gt 1 ]; then exit $$status; fi; \
	$(PYTHON) -m pemcas.model_bench cards build/model_cards model/cards "$(MODEL_CARDS_SIM)" "$$commit"

# drawn blocks, from their Magic scripts
layout: $(LAYOUTS)

# Magic ends a failed script with exit status 0, so the GDS is removed first
# and its absence afterwards is the failure. Magic writes rppd without
# EXTBlock, which the kit's rules and Magic's own GDS reader need.
build/gds/%.gds: layout/%.tcl layout/common.tcl layout/add_extblock.py
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< > build/$*.magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/$*.magic.log; echo "no $@" >&2; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $@ || { rm -f $@; exit 1; }

# layout pictures for the documents
plot: doc/pemcas_core_layout.png doc/pemcas_cmfb_layout.png

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# extracted capacitance of the matched nets of both drawn blocks
net-pairs: layout
	@for cell in $(LAYOUT_CELLS); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done
	$(PYTHON) -m pemcas.net_pairs $(foreach cell,$(LAYOUT_CELLS),$(cell) build/extracted/$(cell).spice)

# what CI runs
test: pytest signoff layout-rules pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout $(MODEL)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# LU.b and wide-metal spacing on the built GDS, one run a cell
layout-rules:
	@status=0; \
	for cell in $(LAYOUT_CELLS); do \
	  echo "== layout rules build/gds/$$cell.gds $$cell"; \
	  $(PYTHON_EXE) pemcas/layout_rules.py build/gds/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

# shortest benches at the crossing corners, outside CI, and their table
# signoff sim exits with 1 when a row misses, which the table records, and
# with more than 1 when it cannot run.
crossings: layout $(MODEL)
	@corners="$$($(PYTHON) -m pemcas.crossings corners $(CROSSINGS_CONFIG))" || exit 1; \
	for corner in $$corners; do \
	  echo "== crossing $$corner"; \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner $(CROSSINGS_OPTIONS) \
	    --out $(CROSSINGS_RUNS)/$$corner; \
	  status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	done
	CROSSINGS_OPTIONS="$(CROSSINGS_OPTIONS)" $(PYTHON) -m pemcas.crossings table $(CROSSINGS_CONFIG) $(CROSSINGS_RUNS) doc/crossings.md $(CROSSINGS_BENCHES)

# long linearity record on the model, outside CI, and its table
linearity: layout $(MODEL)
	@commit="$$($(PYTHON) -c 'from pemcas.crossings import commit_of; print(commit_of())')" || exit 1; \
	for corner in $(LINEARITY_CORNERS); do \
	  echo "== linearity $$corner"; \
	  $(subst CORNER,$$corner,$(LINEARITY_SIM)); \
	  status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	done; \
	$(PYTHON) -m pemcas.linearity table $(LINEARITY_RUNS) doc/linearity.md "$(LINEARITY_SIM)" "$$commit" $(LINEARITY_CORNERS)

# typical curves of the datasheet, from the extracted core and CMFB
# The commit is read before the runs, because the plots rewrite files in doc/.
# The swing rows are set at ss_cold, so the swing bench runs there as well.
datasheet: layout plot $(MODEL)
	@commit="$$(git describe --always --dirty)" || exit 1; \
	echo "== $(DATASHEET_TYPICAL)"; \
	$(DATASHEET_TYPICAL) || exit 1; \
	echo "== $(DATASHEET_SWING)"; \
	$(DATASHEET_SWING) || exit 1; \
	$(PYTHON) -m pemcas.datasheet --commit "$$commit" --typical "$(DATASHEET_TYPICAL)" \
	  --swing "$(DATASHEET_SWING)" doc

# recovery after a MODE change while the stage runs, outside CI, and its table
# signoff sim exits with 0 when a stretch row misses and with 1 when a run
# gives no value, which the table then refuses. More than 1 is a failure.
mode-change: layout $(MODEL)
	@for corner in $(MODE_CORNERS); do \
	  echo "== mode change $$corner"; \
	  signoff sim $(RECORDS_CONFIG) mode_change --corner $$corner --samples 0 -j 2 \
	    --out $(MODE_RUNS)/$$corner; \
	  status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	done
	$(PYTHON) -m pemcas.mode_change_table $(MODE_RUNS) doc/mode_change.md $(MODE_CORNERS)
	@cat doc/mode_change.md

clean:
	rm -rf build spec
