# the two commands: `make loop` (the transistor loop at tt) and `make test` (what CI runs)

SHELL := /bin/bash
export PATH := $(CURDIR)/.venv/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1
export TMPDIR := /tmp
# the crossings of the ranges run outside CI (make crossings)
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold,ff_hot_low,ff_cold_rc_high,ss_hot_rc_low
CROSSING_BENCHES := bias_bench pfd_bench charge_pump_bench loop_filter_bench trim_dac_bench header_bench \
  divider_bench out_driver_bench comparator_offset vco_bench d2s_bench buffer
LOOP_RUN := build/signoff/pll.sim.loop/spec/loop/tt

.PHONY: all loop model tuning halves trim-search noise crossings drift lint test results venv clean
all: loop

venv: .venv/ready
.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# main job: the whole transistor loop at tt, and its lock transient
# lock is read from the bench's own output, since signoff sim exits 1 while any row of the bench is missed
loop: venv
	-signoff sim signoff/pll.toml loop --corner tt
	python3 scripts/pll.py plot-lock $(LOOP_RUN)/loop.txt doc/plots/lock_tt.png \
	  --title "transistor loop at tt, N = 8, band 5, trim 10000, V2 (schematic; make loop)"
	grep -qx "locked = 1" $(LOOP_RUN)/command.log

# the model fitted at tt, its loop from the transistor loop's start and its ripple run
model: venv
	signoff sim signoff/pll.toml model --corner tt

# the tuning bench at tt, and the tuning curves of every band over the measured window
tuning: venv
	-signoff sim signoff/pll.toml tuning --corner tt
	python3 scripts/pll.py plot-tuning build/signoff/pll.sim.tuning/spec/tuning/tt/tuning.txt \
	  doc/plots/tuning_tt.png --title "tuning at tt, trim 10000, V2 (schematic; make tuning)"

test: venv
	mkdir -p build
	bash rtl/lint.sh
	python3 -m pytest -q tests
	@set -o pipefail; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@echo "open items (signoff/pending):"; cat signoff/pending

# both half-measurements at 00000 and 11111 on the locked transistor core, outside CI
halves: venv
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/pll.toml calibration_halves --corner $$corner --out build/signoff/pll.halves.$$corner; \
	done

# the trim search decided by transistor halves, beside the transistor null, at every corner side by side, outside CI
trim-search: venv
	mkdir -p build
	pids=""; for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/pll.toml calibration_search --corner $$corner --out build/signoff/pll.search.$$corner \
	    > build/search.$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# the random jitter estimate at every corner, outside CI
noise: venv
	for corner in tt ss_hot ff_cold; do signoff sim signoff/pll.toml noise_estimate --corner $$corner; done

# the ring's drift from -40 to 125 C at frozen codes, and lock held at the other end, outside CI
# each corner keeps its own run folder
drift: venv
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/pll.toml drift --corner $$corner --out build/signoff/pll.drift.$$corner; \
	done

# each block's shortest bench once at the crossings of the ranges, outside CI
# a bench that misses a row exits non-zero, so every bench runs and its exit status is printed
crossings: venv
	mkdir -p build
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 3 > build/crossings.$$bench.log 2>&1; \
	  echo "$$bench: exit $$?"; \
	done

lint:
	bash rtl/lint.sh

# README's results table from the last signoff run of signoff/pll.toml
results: venv
	python3 scripts/results_table.py signoff/pll.toml

clean:
	rm -rf build
