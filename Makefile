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
DRAWN := second_stage error_amp power_stage overshoot feedback_divider bias_gen current_limit power_good
# user and system time of a configuration's run and all that it waits for
CPU_TIME = /usr/bin/time -f "CPU time of signoff run $$config: %U s user, %S s system"
# the ten benches of that run that took the most time, from its run folders
BENCH_TIMES = python3 -m lioq.bench_times build/signoff/$$(basename $$config .toml)

.PHONY: setup signoff test pytest bench layout top extracted cell cell-extracted plots clean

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
	  $(BENCH_TIMES) || exit $$?; \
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
	  $(BENCH_TIMES) || status=1; \
	  [ $$code -eq 0 ] || status=$$code; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pytest: setup build/layout/top_wiring.spice
	python3 -m pytest -q tests

# one bench at one corner while designing: make bench BENCH=loop CORNER=fast
bench: setup layout extracted
	signoff sim signoff/lioq.toml $(BENCH) --corner $(CORNER)

# one cell's Magic script, run in build/layout
magic_cell = cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$(1).tcl </dev/null

# Magic writes rhigh without nSD and EXTBlock, so these cells' GDS get the marks added
RHIGH_MARKED := second_stage overshoot feedback_divider enable bias_gen current_limit power_good
# cells whose configuration extracts the merged netlist only with -D merged=
MERGED_VAR := enable lioq_ldo

# one leaf drawn into build/layout
define draw_cell
$(call magic_cell,$(1))
$(if $(filter $(1),$(RHIGH_MARKED)),$(KLAYOUT_PYTHON) layout/rhigh_marks.py build/layout/$(1).gds)
endef

# one drawn cell extracted into build/extracted, and its fingers merged
define extract_cell
signoff extract signoff/$(1).toml $(1)$(if $(filter $(1),$(MERGED_VAR)), -D merged=)
python3 layout/merge_fingers.py build/extracted/$(1).spice build/extracted/$(1).merged.spice
endef

# drawn cells, from their Magic scripts, into build/layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	$(call draw_cell,second_stage)
	$(call draw_cell,error_amp)
	$(call draw_cell,power_stage)
	$(call draw_cell,overshoot)
	$(call draw_cell,feedback_divider)
	$(call draw_cell,enable)
	$(call draw_cell,bias_gen)
	$(call draw_cell,current_limit)
	$(call draw_cell,power_good)
	$(call magic_cell,lioq_ldo)
	python3 layout/top_wiring.py build/layout/lioq_ldo.ext build/layout/top_wiring.spice

# The regulator's rows simulate the drawn cells with each transistor's fingers merged
# into one device, which Magic extracts one finger at a time.
extracted: layout build/lvs/lioq_ldo.spice
	$(call extract_cell,second_stage)
	$(call extract_cell,error_amp)
	$(call extract_cell,power_stage)
	$(call extract_cell,overshoot)
	$(call extract_cell,feedback_divider)
	$(call extract_cell,bias_gen)
	$(call extract_cell,enable)
	$(call extract_cell,current_limit)
	$(call extract_cell,power_good)
	$(call extract_cell,lioq_ldo)

# a target that redraws part of build/layout needs the rest of it there
need_layout = @[ -d build/layout ] || { echo "make $@: build/layout is missing, run make layout first" >&2; exit 1; }

# One drawn leaf again, for a planted fault that patches that leaf alone (make
# cell-extracted CELL=overshoot): the other cells keep what layout and extracted built.
cell:
	@[ -n "$(filter $(CELL),$(LEAVES))" ] || { echo "make cell: CELL must be one of $(LEAVES)" >&2; exit 1; }
	$(need_layout)
	$(call draw_cell,$(CELL))

cell-extracted: cell
	$(call extract_cell,$(CELL))

# The macro's top alone, from the leaves that layout left in build/layout, for the planted
# slip in the macro script. It writes the GDS, LEF and extraction but no wiring include,
# because top_wiring.py refuses a top with two nets joined and the macro's LVS must see it.
top:
	$(need_layout)
	$(call magic_cell,lioq_ldo)

# The macro's LVS schematic: the top without its wiring include, which holds ideal
# capacitors, followed by the nine leaves.
LEAVES := bias_gen error_amp second_stage power_stage overshoot enable feedback_divider current_limit power_good
build/lvs/lioq_ldo.spice: cells/lioq_ldo.spice $(LEAVES:%=cells/%.spice)
	mkdir -p build/lvs
	{ echo "* lioq_ldo for LVS, generated by make from cells/lioq_ldo.spice and the leaves"; \
	  sed -e '/^\.include/d' -e '/^xwire/d' cells/lioq_ldo.spice; \
	  for cell in $(LEAVES); do echo; cat cells/$$cell.spice; done; } > $@

# tests/test_top_wiring.py compares this include with cells/top_wiring.spice. It is drawn
# again when a layout script or a schematic that top_wiring.py reads is newer.
build/layout/top_wiring.spice: $(wildcard layout/*.tcl) layout/top_wiring.py layout/rhigh_marks.py cells/lioq_ldo.spice $(LEAVES:%=cells/%.spice)
	$(MAKE) layout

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
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/current_limit.gds doc/plots/current_limit_layout.png 640
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/power_good.gds doc/plots/power_good_layout.png 160
	python3 doc/plot_curves.py

clean:
	rm -rf build
