# VIELO: the two commands of the README, and the plots of the docs.
PYTHON ?= python3
SIGNOFF ?= signoff
CFG := signoff/vielo.toml
RUNS := build/signoff
# the drawn ring's merged extraction, which every bench with the ring simulates
EXTRACTED := build/layout/ring.merged.spice

.PHONY: sim test behavioural plots crossings startup duty model pump-mismatch ring-mismatch bringup layout extracted flow ci

# the whole transistor loop at tt, 800 MHz: lock figures and the lock-transient plot
sim: $(EXTRACTED)
	$(SIGNOFF) sim $(CFG) lock --corner tt
	$(PYTHON) benches/plots.py lock $(RUNS)/vielo.sim.lock/spec/lock/tt doc/plots/lock_transient.png

# measurement code tests (pytest)
test:
	$(PYTHON) -m pytest -q

# the reference loop of behavioural blocks at tt
behavioural:
	$(SIGNOFF) sim $(CFG) behavioural --corner tt

# ring tuning curves at tt for the datasheet
plots: $(EXTRACTED)
	$(SIGNOFF) sim $(CFG) tuning --corner tt
	$(PYTHON) benches/plots.py tuning $(RUNS)/vielo.sim.tuning/spec/tuning/tt doc/plots/ring_tuning.png

# each block's shortest bench once at the crossings of the specification's ranges (not CI):
# slow and cold, fast and hot at low supply, and passives against transistors; results go to
# doc/crossings.md. The duty bench runs without mismatch at its row's four conditions.
CROSSING_BENCHES ?= ring divider pump duty
CROSSINGS := $(RUNS)/crossings
crossings: $(EXTRACTED)
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  case $$bench in \
	    duty) bench=duty; at="--at fck=5e8,1e9 --at din=0.46,0.54";; \
	    *) at="";; \
	  esac; \
	  echo "== $$bench: ss transistors, 1.71 V, -40 C"; \
	  $(SIGNOFF) sim $(CFG) -j 1 $$bench --samples 0 --corner ss --at vdd=1.71 --at temp=-40 $$at \
	    --out $(CROSSINGS)/$$bench.ss_cold || failed="$$failed $$bench.ss_cold"; \
	  echo "== $$bench: ff transistors, 1.71 V, 125 C"; \
	  $(SIGNOFF) sim $(CFG) -j 1 $$bench --samples 0 --corner ff --at vdd=1.71 --at temp=125 $$at \
	    --out $(CROSSINGS)/$$bench.ff_hot_low || failed="$$failed $$bench.ff_hot_low"; \
	  echo "== $$bench: ff transistors, resistors and capacitors high"; \
	  $(SIGNOFF) sim $(CFG) -j 1 passives -D passives=high -D passives_bench=$$bench --corner ff $$at \
	    --out $(CROSSINGS)/$$bench.ff_passives_high || failed="$$failed $$bench.ff_passives_high"; \
	  echo "== $$bench: ss transistors, resistors and capacitors low"; \
	  $(SIGNOFF) sim $(CFG) -j 1 passives -D passives=low -D passives_bench=$$bench --corner ss $$at \
	    --out $(CROSSINGS)/$$bench.ss_passives_low || failed="$$failed $$bench.ss_passives_low"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings that failed:$$failed"; exit 1; fi

# the ring with its bias from a cold enable against the band table's reading of the same ring
# from its operating point, at every corner and at ss, -40 C, 1.71 V, where N = 20 needs band 0:
# its frequency against time after en, into the case file from which the model's cold start
# takes it (RR-1)
startup: $(EXTRACTED)
	$(SIGNOFF) sim $(CFG) startup --corner tt,ss,ff,sf,fs -j 5 --out $(RUNS)/startup & corners=$$!; \
	$(SIGNOFF) sim $(CFG) startup --corner ss --at vdd=1.71 --at temp=-40 --out $(RUNS)/startup.ss_cold; \
	cold=$$?; wait $$corners && [ $$cold -eq 0 ]
	$(PYTHON) benches/startup_cases.py tests/cases/ring_startup.json $(RUNS)/startup $(RUNS)/startup.ss_cold

# the duty row's runs on their own: five corners, 10 mismatch samples, 0.5 and 1 GHz, 46 and 54%
CORNERS := tt ss ff sf fs
duty: $(EXTRACTED)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CFG) duty --corner $$corner --samples 10 --at fck=5e8,1e9 --at din=0.46,0.54 \
	    --out $(RUNS)/duty.$$corner || exit 1; \
	done

# the model bench alone at every corner: fits, bandwidth, supply jitter, noise estimate, lock time
model: $(EXTRACTED)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CFG) model --corner $$corner --out $(RUNS)/model.$$corner || exit 1; \
	done

# the pump's zero crossing with mismatch at tt, 10 samples
pump-mismatch:
	$(SIGNOFF) sim $(CFG) pump --corner tt --samples 10 --out $(RUNS)/pump.mismatch

# the ring's duty at ck_ring with 5 mismatch samples, each corner at its own supply and
# temperature (review case R2-3); results in doc/crossings.md
RING_MISMATCH := tt:1.8:27 ss:1.71:125 ff:1.89:-40 sf:1.71:-40 fs:1.89:125
ring-mismatch: $(EXTRACTED)
	@failed=""; \
	for point in $(RING_MISMATCH); do \
	  set -- $$(echo $$point | tr : ' '); \
	  $(SIGNOFF) sim $(CFG) -j 3 ring --corner $$1 --samples 5 --at vdd=$$2 --at temp=$$3 \
	    --out $(RUNS)/ring.mismatch.$$1 || failed="$$failed $$1"; \
	done; \
	if [ -n "$$failed" ]; then echo "ring mismatch runs that failed:$$failed"; exit 1; fi

# the bring-up library; the logic bench builds its own copy into its run folder
BRINGUP_BUILD ?= build/bringup
bringup:
	mkdir -p $(BRINGUP_BUILD)
	$(CXX) -std=c++17 -O2 -fPIC -shared -Wall -Wextra -Werror \
	  -o $(BRINGUP_BUILD)/libvielo_bringup.so bringup/vielo_bringup.cpp

# the ring's layout from its Magic script (build/layout/ring.gds) and its picture for the docs
LAYOUT_PNG ?= doc/plots/ring_layout.png
layout:
	rm -f build/layout/ring.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl < /dev/null
	test -s build/layout/ring.gds
	"$${PYTHON_EXE:-python3}" layout/png.py build/layout/ring.gds $(LAYOUT_PNG)

# the drawn ring's netlist that the loop's benches simulate: Magic's extraction with its
# parallel fingers and band units merged into one instance each
extracted:
	$(SIGNOFF) extract signoff/ring.toml ring
	$(PYTHON) layout/merge.py build/extracted/ring.spice build/layout/ring.merged.spice

$(EXTRACTED): layout/ring.tcl layout/merge.py circuits/ring.sp
	$(MAKE) layout extracted LAYOUT_PNG=build/layout/ring_layout.png

# the logic through the stock OpenROAD flow into build/flow, with a stamp of its sources; the
# flow bench measures that build while the stamp matches, and waits on build/flow.lock
flow:
	$(PYTHON) benches/flow.py --build

ci:
	bash .ci/run
