SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ariboost.toml
NPROC := $(shell nproc)
TT_BENCHES := filter_ac settle power startup ota_dc ota_noise ota_loop

.PHONY: all coefficients test unit layout signoff pending sweeps clean

# main job: every bench at tt side by side, every figure with met or missed; fails only when a
# bench cannot run
all: coefficients
	@mkdir -p build; status=0; \
	signoff sim $(CONFIG) $(TT_BENCHES) --corner tt --samples 0 -j $(NPROC) --out build/main \
	  2>&1 | tee build/main.log || true; \
	if grep -qE "not measured|gave no value|runs failed|Error" build/main.log; then \
	  echo "a bench could not run: see build/main.log"; exit 1; fi

coefficients:
	$(PYTHON) model/coefficients.py

# ci: the project's own tests, the drawn core, both sign-off runs, the open items
test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(MAKE) -C layout gds rules

signoff:
	@status=0; for c in signoff/ota.toml $(CONFIG); do \
	  start=$$(date +%s); \
	  /usr/bin/time -f "cpu time of signoff run $$c: %U s user, %S s system" signoff run $$c || status=1; \
	  echo "wall time of signoff run $$c: $$(( $$(date +%s) - start )) s on $(NPROC) cores"; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# switch on-resistance from 0.3 to 0.8 v, at ss_cold 1.08 v and at tt
sweeps:
	signoff sim $(CONFIG) switch_ron --corner ss_cold --samples 0
	signoff sim $(CONFIG) switch_ron --corner tt --samples 0

clean:
	rm -rf build
