# EMILC: injection-locked ring clock multiplier on IHP SG13G2.
# make loop    the main job: the whole transistor loop at typical, lock figures and the lock plot
#              (after make setup and make layout, as every target below that runs a bench)
# make test    the unit tests (measurements, RTL benches and reset test, the model's own tests)
#              beside the whole sign-off run on each configuration in signoff/
# make tune    the ring's tuning curves at typical and their plot
# make unit    the unit tests alone
# make setup   installs the Python packages that the project imports (every other target needs it)
# make layout  the drawn blocks' GDS under build/gds/ and their PNGs in docs/img/ (layout/*.py,
#              each with a temp directory of its own under build/tmp/: klayout_run)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/emilc.toml
SIM := build/signoff/emilc.sim

.PHONY: all setup test own-tests unit signoff loop tune check-lock clean layout

all: unit

# numpy (measurements), pytest (tests), matplotlib (plots), from PyPI
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

unit: setup
	$(PYTHON) -m pytest -q tests

check-lock:
	$(SIGNOFF) lock

# the drawn blocks (each its own target at the end of this file); the analog configurations in
# signoff/ read their GDS, so the sign-off run needs them first. Then each block's extraction by
# Magic (signoff extract on its analog configuration) with its parallel MOS fingers merged into one
# instance each (layout/merge_parallel.py): the netlist that $(CONFIG)'s benches simulate
# (its [[cell]] extracted key; signoff checks that it matches the schematic and holds Magic's
# capacitance)
DRAWN := injector ring
layout: $(addprefix layout-,$(DRAWN))
	@for cell in $(DRAWN); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# every configuration in signoff/ (the locked *.limits.toml files are included by them, not run).
# signoff starts as many bench runs at once as -j says, in the order of the rows; the loop benches'
# chains, the critical path, come after some 70 runs of other benches. So every run starts at once
# (-j SIGNOFF_RUNS), and the ngspice pool of benches/benchlib.py holds the machine to its cores.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS ?= 96
# The configurations run side by side (the drawn blocks' DRC, LVS and benches take minutes, the
# models configuration most of an hour): $(CONFIG) prints as it goes, each other one into
# build/signoff-NAME.log, printed when all have ended; any that fails fails the target.
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
signoff: check-lock layout
	@mkdir -p build; pids=""; for config in $(OTHER_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config -j $(SIGNOFF_RUNS) > build/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	status=0; echo "== signoff run $(CONFIG)"; $(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_RUNS) || status=1; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; config=$${entry#*:}; name=$$(basename $$config .toml); \
	  wait $$pid || status=1; echo "== signoff run $$config"; cat build/signoff-$$name.log; \
	done; exit $$status

# make test: the project's own tests (unit, RTL, model: some 5 minutes of one core, one after another,
# since unit and model-test both build build/model/) run beside the sign-off, which starts at once:
# its first minutes leave cores idle while the benches' first runs start (CI rehearsal of 50d886f:
# 5.2 of 8 slots busy in its first 5 minutes). The tests' output goes to build/own-tests.log and is
# printed when both have ended; either failing fails the target.
test:
	@mkdir -p build; $(MAKE) --no-print-directory own-tests > build/own-tests.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	if wait $$tests; then own=pass; else own=FAIL; status=1; fi; \
	echo "== own tests (make unit, rtl-test, model-test): $$own"; cat build/own-tests.log; exit $$status

own-tests:
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory rtl-test
	$(MAKE) --no-print-directory model-test

# scripts/watch shows each run's progress lines and figures on the terminal as they come
WATCH := $(PYTHON) scripts/watch

# Every target that runs a bench of $(CONFIG) needs the Python packages (setup) and the drawn
# blocks' GDS and extractions (layout: build/extracted/*.merged.spice, which the configuration's
# [[cell]] entries name); layout is remade each time (about a minute), so that a bench never
# simulates an extraction older than the layout scripts.
BENCH_NEEDS := setup layout

loop: $(BENCH_NEEDS)
	$(WATCH) $(SIM).loop -- $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(SIM).loop
	$(PYTHON) benches/plot_loop.py $(SIM).loop/spec/loop/tt/loop.csv docs/img/lock_tt.png

tune: $(BENCH_NEEDS)
	@mkdir -p docs/sweeps build/tune
	@sed '/^name = "tune"/,/^minutes/ s/^minutes = .*/minutes = 240/' $(CONFIG) > build/tune/emilc_tune.toml
	@status=0; for c in $${TUNE_CORNERS:-tt slow fast}; do \
	  echo "tune: full sweep at $$c (benches/tune.py with EMILC_TUNE_FULL=1; $(CONFIG) with 240 minutes for tune)"; \
	  EMILC_TUNE_FULL=1 EMILC_TUNE_COMMAND="make tune" $(WATCH) build/tune/$$c -- $(SIGNOFF) sim build/tune/emilc_tune.toml tune --corner $$c --out build/tune/$$c || status=1; \
	  cp build/tune/$$c/spec/tune/$$c/tune_record.md docs/sweeps/tune_$$c.md || status=1; \
	  if [ $$c = tt ]; then $(PYTHON) benches/plot_tune.py build/tune/tt/spec/tune/tt/tune.csv docs/img/tune_tt.png || status=1; fi; \
	done; exit $$status

clean:
	rm -rf build

# ---- logic (rtl/) ----
# make rtl-test    Verilator lint, then the RTL's own Icarus benches (counter windows, Gray-code
#                  crossing, registers, lock detection, tracking, the whole sequence around a
#                  behavioural ring model, the lock, loss-of-lock and tracking cases) and the
#                  reset test, which must report 0 unknown output bits and 0 wrong reset values
# make reset-test  the Icarus reset test alone: prints `reset_unknown_outputs = N` and
#                  `* reset_wrong_values = M`; fails when either is not 0 or when it could not run
# make rtl-lint    verilator --lint-only -Wall of emilc_ctrl
# make synth       Yosys (read_slang, synth, sg13g2_stdcell typ): fails on a latch or on any
#                  Yosys warning but ABC's note that a network it was given is combinational;
#                  prints latches, flops, cells and area_um2
.PHONY: rtl-test reset-test rtl-lint synth

rtl-lint:
	verilator --lint-only -Wall --top-module emilc_ctrl -f rtl/emilc_ctrl.f

reset-test:
	@bash tests/rtl/run_reset_test.sh

rtl-test: rtl-lint
	@bash tests/rtl/run_rtl_tests.sh

synth:
	@mkdir -p build/logic/synth
	@yosys -q -l build/logic/synth/yosys.log -c rtl/synth.tcl
	@if grep -E '^Warning:|: warning:|ABC: Warning' build/logic/synth/yosys.log \
	    | grep -v 'ABC: Warning: The network is combinational'; then \
	  echo "synth: FAIL (Yosys warnings above, log build/logic/synth/yosys.log)"; exit 1; fi
# ---- end logic ----

# ---- model (model/) ----
# make model        the loop model (build/model/emilc_model) and the logic bench's program
#                   (build/model/logic_bench): Verilator 5 and g++, everything under build/model/
# make model-test   the model's own tests (C++, model/tests/test_model.cpp)
# make logic-bench  the logic bench as signoff runs it (build, cases on the three committed
#                   parameter files, Icarus reset test), in build/model/logic-bench/
# make model-sweep  the same as make sweep (below)
.PHONY: model model-test logic-bench model-sweep
model:
	$(MAKE) -f model/model.mk model

model-test:
	$(MAKE) -f model/model.mk test

logic-bench: setup
	SIGNOFF_DIR=build/model/logic-bench $(PYTHON) benches/logic.py

model-sweep: sweep
# ---- end model ----

# ---- model bench ----
# make model-cases   the model bench's block measurements (schematic) at MODEL_CASE_CORNERS, side
#                    by side, each parameter file copied to tests/cases/model_params_CORNER.txt
#                    (the model's own run may fail here: the cases need only the measurements)
MODEL_CASE_CORNERS ?= tt slow fast
MODEL_CASE_OUT := build/model-cases
model_case_list := $(shell echo $(MODEL_CASE_CORNERS) | tr ' ' ',')

.PHONY: model-cases
model-cases: $(BENCH_NEEDS)
	-$(SIGNOFF) sim $(CONFIG) model --corner $(model_case_list) --out $(MODEL_CASE_OUT)
	@for c in $(MODEL_CASE_CORNERS); do \
	  $(PYTHON) benches/model.py --case $(MODEL_CASE_OUT)/spec/model/$$c/model_params.txt \
	    tests/cases/model_params_$$c.txt "make model-cases ($(SIGNOFF) sim $(CONFIG) model --corner $$c)" \
	    || exit 1; echo "wrote tests/cases/model_params_$$c.txt"; \
	done
# ---- end model bench ----

# ---- the KLayout scripts' temp directory ----
# The kit's KLayout PCell library writes its preprocessed modules into the temp directory under
# fixed names (bondpad_code_pre.py, ...) and removes them again, so two layout runs that share one
# temp directory (two fault copies' `make layout` at once, or make -j) break each other
# (FileNotFoundError in sg13g2_pycell_lib). Each KLayout script therefore runs with a temp
# directory of its own: TMPDIR, TEMP and TMP set to a fresh folder under this copy's build/tmp/,
# removed when the script ends, whether it passed or failed.
#   $(call klayout_run,NAME,SCRIPT ARGS...)
define klayout_run
@mkdir -p "$(CURDIR)/build/tmp"; tmp=$$(mktemp -d "$(CURDIR)/build/tmp/$(1).XXXXXX") || exit 1; \
trap 'rm -rf "$$tmp"' EXIT; echo "$(1): $(KLAYOUT_PY) $(2) (temp directory $$tmp)"; \
TMPDIR=$$tmp TEMP=$$tmp TMP=$$tmp $(KLAYOUT_PY) $(2)
endef

# ---- injector layout ----
# make layout-injector   the injector drawn by layout/injector.py on KLayout's module with the
#                        kit's PCells: build/gds/injector.gds and docs/img/injector_layout.png;
#                        then signoff run signoff/injector.toml (drc, lvs, pex, injx at tt, slow, fast)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
.PHONY: layout-injector
layout-injector:
	$(call klayout_run,layout-injector,layout/injector.py build/gds/injector.gds docs/img/injector_layout.png)
# ---- end injector layout ----

# ---- layout: the main ring ----
# make layout-ring   the drawn ring (layout/ring.py on KLayout's Python module, the kit's PCells):
#                    build/gds/ring.gds and its picture docs/img/ring_layout.png; then
#                    signoff run signoff/ring.toml judges it (DRC, LVS, extraction, bench ringx)
.PHONY: layout-ring
layout-ring:
	$(call klayout_run,layout-ring,layout/ring.py --out build/gds/ring.gds --png docs/img/ring_layout.png)
# ---- end layout: the main ring ----

# ---- flow ----
# make flow   the controller emilc_ctrl through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME,
#             ihp-sg13g2) by flow/run.py, in build/flow/ (the flow's work folder build/flow/orfs),
#             then its slacks at slow and fast with the 5 % derate, route and antenna violations,
#             cells, area and power at typical; signoff's `flow` bench runs the same script
.PHONY: flow
flow: setup
	$(PYTHON) flow/run.py
# ---- end flow ----

# ---- loops ----
# make loops   the whole transistor loop (bench loop) at tt in four runs side by side: N = 12 and
#              N = 14 from their own preset searches, N = 16 at 0 C and at 105 C on the codes that
#              the loop model's tracking holds there after a 27 C trim; progress on the terminal,
#              run folders build/loops/NAME, record docs/sweeps/loops_tt.md (benches/loops.py)
.PHONY: loops
loops: $(BENCH_NEEDS) model
	$(PYTHON) benches/loops.py --out build/loops --record docs/sweeps/loops_tt.md
# ---- end loops ----

# ---- sweep ----
# make sweep      the model's 1 ms temperature sweeps on each corner's committed parameter file
#                 (tests/cases/model_params_CORNER.txt): 0 -> 105 C and 105 -> 0 C, each with 1 %
#                 steps of vdd and vddh (down in one run, up in another), the Verilated controller
#                 in the loop; raw outputs in model/results/sweep_1ms_CORNER_DIR.txt, the record in
#                 docs/sweeps/temp_sweep.md (model/sweep_record.py); fails when a run failed, after
#                 writing the record
# make mismatch   MISMATCH_SAMPLES (30) fixed-seed mismatch samples (seeds 1..N) of the match and
#                 spine benches at tt, one bench after the other (2 ngspice runs at once: match
#                 -j 2, a session a sample; spine -j 1, two runs a sample), in
#                 build/mismatch/BENCH/; then the record docs/sweeps/mismatch_tt.md
#                 (benches/mismatch_record.py) against the rows of signoff/emilc.limits.toml;
#                 fails when a run failed or a sample misses a limit, after writing the record
MISMATCH_SAMPLES ?= 30
MISMATCH_BENCHES := match spine
.PHONY: sweep mismatch mismatch-record
sweep: setup
	bash model/sweep.sh

mismatch: $(BENCH_NEEDS)
	@mkdir -p build/mismatch; for bench in $(MISMATCH_BENCHES); do \
	  jobs=2; [ $$bench = spine ] && jobs=1; \
	  { $(WATCH) build/mismatch/$$bench -- $(SIGNOFF) sim $(CONFIG) $$bench --corner tt \
	      --samples $(MISMATCH_SAMPLES) -j $$jobs --out build/mismatch/$$bench; \
	    echo $$? > build/mismatch/$$bench.rc; } 2>&1 | tee build/mismatch/$$bench.term; \
	done
	@status=0; $(MISMATCH_RECORD) || status=1; \
	for bench in $(MISMATCH_BENCHES); do [ "$$(cat build/mismatch/$$bench.rc)" = 0 ] || status=1; done; exit $$status

# the record alone, from the runs already in build/mismatch/
MISMATCH_RECORD = $(PYTHON) benches/mismatch_record.py --limits signoff/emilc.limits.toml \
  --samples $(MISMATCH_SAMPLES) --command "make mismatch" --out docs/sweeps/mismatch_tt.md \
  $(foreach b,$(MISMATCH_BENCHES),$(b)=build/mismatch/$(b))
mismatch-record: setup
	$(MISMATCH_RECORD)
# ---- end sweep ----

# make model-carries   the model bench (items 1 to 6: item 6, the carries on the injected ring, is
#                      always in it, as in the sign-off's run) at MODEL_CORNERS, in
#                      build/model-carries/CORNER
MODEL_CORNERS ?= tt
.PHONY: model-carries
model-carries: $(BENCH_NEEDS)
	@status=0; for c in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$c --out build/model-carries/$$c || status=1; \
	done; exit $$status
