# VIELO: the two commands of the README, and the plots of the docs.
PYTHON ?= python3
SIGNOFF ?= signoff
CFG := signoff/vielo.toml
RUNS := build/signoff

.PHONY: sim test behavioural plots ci

# the whole transistor loop at tt, 800 MHz: lock figures and the lock-transient plot
sim:
	$(SIGNOFF) sim $(CFG) loop --corner tt
	$(PYTHON) benches/plots.py lock $(RUNS)/vielo.sim.loop/spec/loop/tt docs/plots/lock_transient.png

# measurement code tests (pytest)
test:
	$(PYTHON) -m pytest -q

# the reference loop of behavioural blocks at tt
behavioural:
	$(SIGNOFF) sim $(CFG) behavioural --corner tt

# ring tuning curves at tt for the datasheet
plots:
	$(SIGNOFF) sim $(CFG) tuning --corner tt
	$(PYTHON) benches/plots.py tuning $(RUNS)/vielo.sim.tuning/spec/tuning/tt docs/plots/ring_tuning.png

ci:
	bash .ci/run
