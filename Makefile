# Lioq: sign-off, tests and single benches
SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= regulation
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := second_stage error_amp power_stage overshoot feedback_divider bias_gen
# user and system time of a configuration's run and all that it waits for
CPU_TIME = /usr/bin/time -f "CPU time of signoff run $$config: %U s user, %S s system"

.PHONY: setup signoff test pytest bench layout extracted cell cell-extracted plots clean

# Debian's python3 refuses a system-wide pip install (PEP 668), so the packages go into
# a venv, and every recipe below that runs Python finds that venv's python3 first.
signoff test pytest bench plots: private export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup: $(VENV)/installed

# A venv without a working pip is made again: a python3 without ensurepip leaves one behind.
$(VENV)/installed: requirements.txt
	$(VENV)/bin/python3 -m pip --version >/dev/null 2>&1 || $(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet -r requirements.txt
	touch $@

# the main job: every configuration signed off, whole
signoff: setup layout extracted
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(CPU_TIME) signoff run $$config || exit $$?; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

# the tests: pytest, then the whole sign-off, then the open items
test: setup layout extracted
	@mkdir -p build
	python3 -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(CPU_TIME) signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$code -eq 0 ] || status=$$code; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pytest: setup
	python3 -m pytest -q tests

# one bench at one corner while designing: make bench BENCH=loop CORNER=fast
bench: setup layout extracted
	signoff sim signoff/lioq.toml $(BENCH) --corner $(CORNER)

# one cell's Magic script, run in build/layout
magic_cell = cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$(1).tcl </dev/null

# drawn cells, from their Magic scripts, into build/layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	$(call magic_cell,second_stage)
	$(call magic_cell,error_amp)
	$(call magic_cell,power_stage)
	$(call magic_cell,overshoot)
	$(KLAYOUT_PYTHON) layout/rhigh_marks.py build/layout/overshoot.gds
	$(call magic_cell,feedback_divider)
	$(KLAYOUT_PYTHON) layout/rhigh_marks.py build/layout/feedback_divider.gds
	$(call magic_cell,enable)
	$(KLAYOUT_PYTHON) layout/rhigh_marks.py build/layout/enable.gds
	$(call magic_cell,bias_gen)
	$(KLAYOUT_PYTHON) layout/rhigh_marks.py build/layout/bias_gen.gds
	$(call magic_cell,lioq_ldo)
	python3 layout/top_wiring.py build/layout/lioq_ldo.ext build/layout/top_wiring.spice

# The regulator's rows simulate the drawn cells with each transistor's fingers merged
# into one device, which Magic extracts one finger at a time.
extracted: layout build/lvs/lioq_ldo.spice
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell && \
	  python3 layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done
	signoff extract signoff/enable.toml enable -D merged=
	python3 layout/merge_fingers.py build/extracted/enable.spice build/extracted/enable.merged.spice
	signoff extract signoff/lioq_ldo.toml lioq_ldo -D merged=
	python3 layout/merge_fingers.py build/extracted/lioq_ldo.spice build/extracted/lioq_ldo.merged.spice

# One drawn leaf again, for a planted fault that patches that leaf alone (make
# cell-extracted CELL=overshoot): the other cells keep what layout and extracted built.
RHIGH_MARKED := overshoot feedback_divider enable bias_gen
MERGED_VAR := enable
cell:
	@[ -n "$(filter $(CELL),$(DRAWN) enable)" ] || { echo "make cell: CELL must be one of $(DRAWN) enable" >&2; exit 1; }
	@[ -d build/layout ] || { echo "make cell: build/layout is missing, run make layout first" >&2; exit 1; }
	$(call magic_cell,$(CELL))
	$(if $(filter $(CELL),$(RHIGH_MARKED)),$(KLAYOUT_PYTHON) layout/rhigh_marks.py build/layout/$(CELL).gds)

cell-extracted: cell
	signoff extract signoff/$(CELL).toml $(CELL) $(if $(filter $(CELL),$(MERGED_VAR)),-D merged=)
	python3 layout/merge_fingers.py build/extracted/$(CELL).spice build/extracted/$(CELL).merged.spice

# The macro's LVS schematic: the top without its wiring include, which holds ideal
# capacitors, followed by the seven leaves.
LEAVES := bias_gen error_amp second_stage power_stage overshoot enable feedback_divider
build/lvs/lioq_ldo.spice: cells/lioq_ldo.spice $(LEAVES:%=cells/%.spice)
	mkdir -p build/lvs
	{ echo "* lioq_ldo for LVS, generated by make from cells/lioq_ldo.spice and the leaves"; \
	  sed -e '/^\.include/d' -e '/^xwire/d' cells/lioq_ldo.spice; \
	  for cell in $(LEAVES); do echo; cat cells/$$cell.spice; done; } > $@

# pictures of the drawn cells, then the typical curves from their signoff sim runs (2 cores)
plots: setup layout extracted
	mkdir -p doc/plots
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/lioq_ldo.gds doc/plots/lioq_ldo_layout.png 800
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/second_stage.gds doc/plots/second_stage_layout.png 640
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/error_amp.gds doc/plots/error_amp_layout.png 640
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/power_stage.gds doc/plots/power_stage_layout.png 640
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/overshoot.gds doc/plots/overshoot_layout.png 640
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/feedback_divider.gds doc/plots/feedback_divider_layout.png 640
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/enable.gds doc/plots/enable_layout.png 640
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/bias_gen.gds doc/plots/bias_gen_layout.png 640
	python3 doc/plot_curves.py

clean:
	rm -rf build
