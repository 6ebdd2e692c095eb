# EMILC: injection-locked ring clock multiplier on IHP SG13G2.
# make loop    the main job: the whole transistor loop at typical, lock figures and the lock plot
# make test    the unit tests of the measurements, then the whole sign-off run
# make tune    the ring's tuning curves at typical and their plot
# make unit    the unit tests alone
# make setup   installs the Python packages that the project imports (every other target needs it)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/emilc.toml
SIM := build/signoff/emilc.sim

.PHONY: all setup test unit signoff loop tune check-lock clean

all: unit

# numpy (measurements), pytest (tests), matplotlib (plots), from PyPI
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

unit: setup
	$(PYTHON) -m pytest -q tests

check-lock:
	$(SIGNOFF) lock

signoff: check-lock
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_loop.py $(SIM).loop/spec/loop/tt/loop.csv docs/img/lock_tt.png

tune: setup
	$(SIGNOFF) sim $(CONFIG) tune --corner tt
	$(PYTHON) benches/plot_tune.py $(SIM).tune/spec/tune/tt/tune.csv docs/img/tune_tt.png

clean:
	rm -rf build

# ---- logic (rtl/) ----
# ---- end logic ----

# ---- model (model/) ----
# ---- end model ----

# ---- model bench ----
# ---- end model bench ----
