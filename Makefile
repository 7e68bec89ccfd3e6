# Lioq: sign-off, tests and single benches
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= regulation
CORNER ?= tt

.PHONY: setup signoff test pytest bench clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the main job: every configuration signed off, whole
signoff: setup
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit $$?; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

# the tests: pytest, then the whole sign-off, then the open items
test: setup
	@mkdir -p build
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$code -eq 0 ] || status=$$code; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing: make bench BENCH=loop CORNER=fast
bench:
	signoff sim signoff/lioq.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
