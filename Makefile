SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CONFIG := signoff/keyram.toml
BENCH ?= function
CORNER ?= tt
SAMPLES ?= 2
SWEEP_SAMPLES ?= 8

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# a record in doc/runs starts with the target, the commit and whether the files that the run reads
# (PATHS) had uncommitted changes, $(call record_header,TARGET,PATHS), and ends with the runs' CPU time
record_time = /usr/bin/time -f 'CPU time of the runs: %U s user, %S s system, %e s wall'
record_header = echo "Output of 'make $(1)' on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- $(2) || echo ' with uncommitted changes in $(2)'), $$(date -u +%F):"

.PHONY: all build test sim flow check sweep crossings step-check powerup-completion remanence margin-search sensitivity cell-margins model-train model-corners read-after-write sense-offset sense-offset-shares margining-corners margining-dice margining-draw margining-cases layout-png plots clean

all: build test

# generated netlists must match their generator
build: build-dir build/keyram_array_extracted.spice
	python3 scripts/gen_array.py build/keyram_array.spice
	cmp build/keyram_array.spice cells/keyram_array.spice || \
	  { echo "cells/keyram_array.spice is stale: run python3 scripts/gen_array.py cells/keyram_array.spice"; exit 1; }

build-dir:
	mkdir -p build/gds

build/gds/keyram_array.gds: layout/keyram_array.tcl | build-dir
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/keyram_array.tcl < /dev/null > build/keyram_array.magic.log
	test -s $@

# the extraction that the macro's benches simulate: the dummies, shorted to ground, carry no current
build/keyram_array_extracted.spice: build/gds/keyram_array.gds scripts/drop_dummies.py
	signoff extract signoff/keyram_array.toml keyram_array > build/keyram_array.extract.log
	python3 scripts/drop_dummies.py build/extracted/keyram_array.spice $@

# the datasheet's plots: ramps and access over the corners from their own runs, FHD from make sweep's
plots:
	test -d build/signoff/sweep/spec/reproducibility || { echo "plots: run make sweep first"; exit 1; }
	signoff sim $(CONFIG) powerup access --corner tt,ss,ff,sf,fs --samples 2 --out build/signoff/plots
	python3 scripts/datasheet_plots.py --powerup build/signoff/plots/spec/powerup \
	  --access build/signoff/plots/spec/access --reproducibility build/signoff/sweep/spec/reproducibility \
	  --output doc

layout-png: build/gds/keyram_array.gds
	$(PYTHON_EXE) scripts/layout_png.py build/gds/keyram_array.gds keyram_array doc/keyram_array_layout.png

test:
	python3 -m unittest discover -s tests -v

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# the sequencer through the stock ORFS flow, with rtl/keyram_seq.sv in place
flow:
	python3 scripts/flow_bench.py --out build/flow

check: build test
	status=0; \
	for config in signoff/keyram_array.toml signoff/keyram.toml; do \
	  log=build/$$(basename $$config .toml).log; \
	  signoff run $$config | tee $$log || status=$$?; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# more seeds than CI, recorded with failures; SWEEP_JOBS samples at a time, each with its power-ups
# on KEYRAM_WORKERS cores
SWEEP_JOBS ?= 2
sweep:
	mkdir -p doc/runs
	signoff sim $(CONFIG) reproducibility --corner tt --samples $(SWEEP_SAMPLES) --seed 5 -j $(SWEEP_JOBS) \
	  --out build/signoff/sweep 2>&1 | tee doc/runs/sweep_reproducibility.txt

# each block's shortest bench at slow and cold, fast and hot at low supply, and passives against
# transistors, on two samples; the corners are in signoff/keyram_crossings.toml. The function bench,
# the shortest that writes, runs at the three corners that CI does not: CI runs it at ss.
CROSSING_JOBS ?= 4
crossings:
	mkdir -p doc/runs
	signoff sim signoff/keyram_crossings.toml powerup access noise --corner ss,ff_low,ss_bcs,ff_wcs \
	  --samples 2 -j $(CROSSING_JOBS) --out build/signoff/crossings 2>&1 | tee doc/runs/crossings.txt
	signoff sim signoff/keyram_crossings.toml function --corner ff_low,ss_bcs,ff_wcs \
	  --samples 2 -j $(CROSSING_JOBS) --out build/signoff/crossings_function 2>&1 | tee -a doc/runs/crossings.txt

# halving the maximum step must change no start-up bit, at enrollment and at every supply and temperature corner
step-check:
	mkdir -p doc/runs
	KEYRAM_STEP_CHECK=1 signoff sim $(CONFIG) uniqueness --corner tt --samples 2 \
	  --out build/signoff/step_check 2>&1 | tee doc/runs/step_check.txt

# every power-up at the slow corners must run to its end; the record keeps the failures too
COMPLETION_JOBS ?= 2
COMPLETION_OUT ?= build/signoff/powerup_completion
powerup-completion:
	mkdir -p doc/runs
	{ $(call record_header,powerup-completion,cells benches); \
	  $(record_time) \
	  signoff sim $(CONFIG) powerup --corner ss,sf --samples 8 -j $(COMPLETION_JOBS) --out $(COMPLETION_OUT) 2>&1; } \
	  | tee doc/runs/powerup_completion.txt

# margining on the rows of signoff/keyram_margining.toml at each row's own corners: eight samples at
# tt and two at each other process corner; MARGINING_JOBS samples at a time, each with its
# power-ups on KEYRAM_WORKERS cores
MARGINING_JOBS ?= 2
MARGINING_OUT ?= build/signoff/margining_corners
margining-corners:
	mkdir -p doc/runs
	{ $(call record_header,margining-corners,cells benches scripts signoff); \
	  $(record_time) \
	  signoff sim signoff/keyram_margining.toml margining -j $(MARGINING_JOBS) --out $(MARGINING_OUT) 2>&1; \
	  } | tee doc/runs/margining_corners.txt

# the same bench at tt on MARGINING_DICE_SAMPLES samples of another draw, MARGINING_SEED's (5:
# samples 50001 and on); every row of the file is then judged at tt on those samples
MARGINING_SEED ?= 5
MARGINING_DICE_SAMPLES ?= 4
MARGINING_DICE_OUT ?= build/signoff/margining_dice
margining-dice:
	mkdir -p doc/runs
	{ $(call record_header,margining-dice,cells benches scripts signoff); \
	  $(record_time) \
	  signoff sim signoff/keyram_margining.toml margining --corner tt --seed $(MARGINING_SEED) \
	  --samples $(MARGINING_DICE_SAMPLES) -j $(MARGINING_JOBS) --out $(MARGINING_DICE_OUT) 2>&1; \
	  } | tee doc/runs/margining_dice.txt

# the margining_draw rows of signoff/keyram_margining.toml at tt on samples 210001 and 210002, a
# draw whose first die flagged over 20% of its cells
MARGINING_DRAW_OUT ?= build/signoff/margining_draw
margining-draw:
	mkdir -p doc/runs
	{ $(call record_header,margining-draw,cells benches scripts signoff); \
	  $(record_time) \
	  signoff sim signoff/keyram_margining.toml margining_draw --corner tt --seed 21 --samples 2 \
	  -j 2 --out $(MARGINING_DRAW_OUT) 2>&1; } | tee doc/runs/margining_draw.txt

# the two single-cell margining cases of signoff/keyram_margining.toml, each at its own process corner
MARGINING_CASES_OUT ?= build/signoff/margining_cases
margining-cases:
	mkdir -p doc/runs
	{ $(call record_header,margining-cases,cells benches scripts signoff tests/cases); \
	  $(record_time) \
	  signoff sim signoff/keyram_margining.toml margining_case_tt margining_case_ff -j 2 \
	  --out $(MARGINING_CASES_OUT) 2>&1; } | tee doc/runs/margining_cases.txt

# the remanence power-up of the reproducibility bench with the clear and with only its CLEAR pulse
# left out, one sample at a time
REMANENCE_OUT ?= build/signoff/remanence
remanence:
	mkdir -p doc/runs
	{ $(call record_header,remanence,cells benches scripts); \
	  KEYRAM_REMANENCE_CHECK=1 $(record_time) \
	  signoff sim $(CONFIG) reproducibility --corner tt --samples 2 -j 1 --out $(REMANENCE_OUT) 2>&1; } \
	  | tee doc/runs/remanence.txt

# the sense amplifier's offset at the five corners on more samples than CI, 32 instances a sample
OFFSET_SAMPLES ?= 6
OFFSET_OUT ?= build/signoff/sense_offset
sense-offset:
	mkdir -p doc/runs
	{ $(call record_header,sense-offset,cells benches); \
	  $(record_time) \
	  signoff sim $(CONFIG) sense_offset --corner tt,ss,ff,sf,fs --samples $(OFFSET_SAMPLES) -j 1 --out $(OFFSET_OUT) 2>&1; } \
	  | tee doc/runs/sense_offset.txt

# offset sigma with the kit's mismatch on one device group at a time, on runs of make sense-offset
SHARES_RUNS ?= tt_sample_1 fs_sample_1
sense-offset-shares:
	mkdir -p doc/runs
	echo "Output of 'make sense-offset-shares' on $$(git rev-parse --short HEAD), $$(date -u +%F):" > doc/runs/sense_offset_shares.txt
	for run in $(SHARES_RUNS); do \
	  test -f $(OFFSET_OUT)/spec/sense_offset/$$run/run.sp || { echo "sense-offset-shares: run make sense-offset first"; exit 1; }; \
	  echo >> doc/runs/sense_offset_shares.txt; \
	  python3 scripts/sense_offset_shares.py --run $(OFFSET_OUT)/spec/sense_offset/$$run \
	    --out build/sense_offset_shares/$$run | tee -a doc/runs/sense_offset_shares.txt; \
	done

# m and k of the margin divider on samples 30001 to 30004 (--seed 3), which CI does not score, with
# the zero-skew share for each m; one sample at a time, its power-ups on KEYRAM_WORKERS cores.
# The round's record in doc/runs/margin_search.txt is written from the samples' command logs.
MARGIN_GRID ?= 0.75:0.4 0.75:0.34 0.75:0.3 0.75:0.27 0.75:0.2 0.68:0.31 0.68:0.27
MARGIN_SAMPLES ?= 4
MARGIN_OUT ?= build/signoff/margin_search
margin-search:
	mkdir -p $(dir $(MARGIN_OUT))
	KEYRAM_MARGIN_GRID="$(MARGIN_GRID)" signoff sim $(CONFIG) reproducibility --corner tt --samples $(MARGIN_SAMPLES) \
	  --seed 3 -j 1 --out $(MARGIN_OUT) 2>&1 | tee $(MARGIN_OUT).txt

sensitivity:
	mkdir -p doc/runs
	python3 scripts/sensitivity.py --output doc/runs/sensitivity.txt

# weights of the model's imbalance terms, fitted on seeds that CI does not score, MODEL_JOBS
# samples at a time
MODEL_JOBS ?= 3
model-train:
	mkdir -p doc/runs
	python3 scripts/model_train.py --jobs $(MODEL_JOBS) --output doc/runs/model_training.txt

# the model bench at every locked corner on the four scored samples; the record keeps the misses too,
# and the target fails unless model_agreement is met on all 20 runs
MODEL_OUT ?= build/signoff/model_corners
model-corners:
	mkdir -p doc/runs
	{ $(call record_header,model-corners,cells benches rtl scripts); \
	  $(record_time) \
	  signoff sim $(CONFIG) model --corner tt,ss,ff,sf,fs --samples 4 -j $(MODEL_JOBS) --out $(MODEL_OUT) 2>&1 || true; } \
	  | tee doc/runs/model_corners.txt
	grep -q '^row model_agreement, met' doc/runs/model_corners.txt

# a read right after a write that pulls the read's reference bitlines low, five corners, cold and hot
RAW_OUT ?= build/signoff/read_after_write
read-after-write:
	mkdir -p doc/runs
	{ $(call record_header,read-after-write,cells benches); \
	  $(record_time) \
	  signoff sim signoff/keyram_crossings.toml read_after_write --corner tt,ss,ff,sf,fs --at temp=-40,125 -j 2 \
	  --out $(RAW_OUT) 2>&1; } | tee doc/runs/read_after_write.txt

# read noise margin at fs and write time at sf of one cell, outside CI
cell-margins:
	mkdir -p doc/runs
	python3 scripts/cell_margins.py --output doc/runs/cell_margins.txt

clean:
	rm -rf build
