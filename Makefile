PYTHON := $(CURDIR)/.venv/bin/python
SIGNOFF := PATH=$(CURDIR)/.venv/bin:$$PATH signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,slow_hot,slow_cold,fast_cold
LOCKED_BENCHES := bias sparams noise tone loopback testoff
RUNS := build/signoff

# numpy would start a thread for every core on import
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup test model typical plots touchstone sizing layout floorplan detector stages drift breakdown compression crossings detector-k coupler-table cputime retune em-route em-balun clean

# SET-UP
setup: .venv/done
.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# VERILOG-A MODEL
# The model bench compiles its own copy in every run; this build shows that the
# source compiles before any bench starts.
model: build/model/lna.osdi
build/model/lna.osdi: model/lna.va
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH, so model/lna.va can't be compiled" >&2; exit 1; }
	mkdir -p build/model
	openvaf model/lna.va -o $@

# TESTS AND SIGN-OFF
test: setup layout model
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# TYPICAL CORNER, EVERY BENCH
typical: setup layout
	$(SIGNOFF) sim signoff/lna.toml $(LOCKED_BENCHES) --corner tt --samples 0 --out $(RUNS)/typical
	cat $(RUNS)/typical/spec/table.md
	$(MAKE) plots

# DATASHEET PLOTS AT FOUR CORNERS
plots: setup layout
	$(SIGNOFF) sim signoff/lna.toml sparams noise loopback --corner $(CORNERS) --samples 0 -j 4 --out $(RUNS)/plots
	$(PYTHON) tools/plots.py $(RUNS)/plots/spec doc/plots

# TOUCHSTONE FILE AT TT
touchstone: setup layout
	$(SIGNOFF) sim signoff/lna.toml sparams --corner tt --samples 0 --out $(RUNS)/touchstone
	$(PYTHON) tools/touchstone.py $(RUNS)/touchstone/spec/sparams/tt build/touchstone/lna_tt.s3p

# DEVICE TABLES AND FIRST-CUT SIZES
sizing: setup
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/size.py

# CORE AND BALUN LAYOUT
# Also writes build/layout/routes.sp, the core routes and coil feeds that
# netlist/coils.sp reads.
layout: setup
	$(PYTHON) layout/lna_core.py build/gds
	$(PYTHON) layout/balun.py build/gds

# FLOOR PLAN OF THE WHOLE AMPLIFIER AND PICTURES OF THE CORE AND THE BALUN
floorplan: setup
	$(PYTHON) layout/lna_core.py build/gds --floorplan doc/plots/floorplan.png
	$(PYTHON) tools/layout_png.py build/gds/lna_core.gds lna_core doc/plots/layout.png
	$(PYTHON) layout/balun.py build/gds --picture doc/plots/balun.png

# UNLOCKED BENCHES AT FOUR CORNERS
# Each corner's figures are in build/signoff/lna.sim.BENCH/spec/BENCH/CORNER/post.log.
detector: setup layout
	$(SIGNOFF) sim signoff/lna.toml detector --corner $(CORNERS) --samples 0

stages: setup layout
	$(SIGNOFF) sim signoff/lna.toml stage1 stage2 --corner $(CORNERS) --samples 0

# TEST-MODE DRIFT BETWEEN READINGS, SLOW_HOT AND FAST_COLD
# The warm-pair case alters the detector devices by their names in the extracted core.
drift: setup layout
	$(SIGNOFF) sim signoff/lna.toml drift --corner slow_hot,fast_cold --samples 0

# Q3 SWING UNDER A -25 DBM TONE, FAST_COLD
breakdown: setup layout
	$(SIGNOFF) sim signoff/lna.toml breakdown --corner fast_cold --samples 0

# GAIN COMPRESSION ON THE TRANSISTORS, TT
# A check of the model's input compression point, which the model bench gives at every corner.
compression: setup layout
	$(SIGNOFF) sim signoff/lna.toml compression --corner tt --samples 0

# CROSSINGS OF THE SPECIFIED RANGES, OUTSIDE CI
# slow and cold is the locked slow_cold corner; fast and hot at low supply is fast_cold moved
# to 85 C and 1.425 V; passives against transistors are the two extra corners of crossings/lna.toml.
CROSSING_BENCHES := $(LOCKED_BENCHES) detector stage1 stage2 breakdown
# Both runs go ahead when one misses a row, and the target then fails.
crossings: setup layout
	status=0; \
	$(SIGNOFF) sim crossings/lna.toml $(CROSSING_BENCHES) --corner slow_cold,slow_passives,fast_passives --samples 0 --out build/crossings/corners || status=1; \
	$(SIGNOFF) sim crossings/lna.toml $(CROSSING_BENCHES) --corner fast_cold --at temp=85 --at vdd=1.425 --samples 0 --out build/crossings/fast_hot_low || status=1; \
	exit $$status

# TEST-MODE TABLES, TAKEN ONCE AT TT
# The bench posts read these tables, so a missing table makes the first run's post
# fail after the deck has written what the generator needs.
detector-k: setup layout
	-$(SIGNOFF) sim signoff/lna.toml detector --corner tt --samples 0
	$(PYTHON) benches/detector.py --table $(RUNS)/lna.sim.detector/spec/detector/tt data/detector_k.csv

coupler-table: setup layout
	-$(SIGNOFF) sim signoff/lna.toml loopback --corner tt --samples 0
	$(PYTHON) benches/loopback.py --table $(RUNS)/lna.sim.loopback/spec/loopback/tt data/coupler_table.csv

# COIL RE-CENTRE, OUTSIDE CI
# Replays the sparams, noise and stage runs with other windings and Ct, at both ends
# of the route error. The best point is rounded by hand into netlist/coils.sp, and
# Ct into layout/lna_core.py and netlist/stage2.sp.
RETUNE := $(RUNS)/retune
retune: setup layout
	$(SIGNOFF) sim signoff/lna.toml sparams --corner $(CORNERS) --samples 0 -j 4 --at routes=0.7,1,1.4 --out $(RETUNE)/sparams
	$(SIGNOFF) sim signoff/lna.toml noise --corner slow_hot --samples 0 --at routes=0.7,1,1.4 --out $(RETUNE)/noise
	$(SIGNOFF) sim signoff/lna.toml stage1 stage2 --corner tt --samples 0 --out $(RETUNE)/stages
	rm -rf build/retune
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) tools/retune.py $(RETUNE)/sparams/spice/.spiceinit \
		$(RETUNE)/sparams/spec $(RETUNE)/noise/spec $(RETUNE)/stages/spec --points 110

# EM SOLVE OF ONE TERMINAL PAIR, OUTSIDE CI
# The Lg terminal columns, their feed and a short across the coil ends, solved with
# EMerge against the closed form of the routes. EMerge pins a numpy below the
# project's, so it has a venv of its own. About 12 minutes and 9 GB on 4 threads.
.venv-em/done: requirements-em.txt
	python3 -m venv .venv-em
	.venv-em/bin/pip install --quiet --disable-pip-version-check -r requirements-em.txt
	touch $@

em-route: .venv-em/done
	.venv-em/bin/python layout/em_route.py build/em_route

# EM SOLVE OF THE DRAWN BALUN, OUTSIDE CI
# Solves the balun of layout/balun.py with a port on the primary and on each secondary
# half, and writes netlist/balun_em.sp for the balun model. About 5 minutes and 10 GB
# on 4 threads.
em-balun: .venv-em/done
	.venv-em/bin/python layout/em_balun.py build/em_balun

cputime: setup layout
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) tools/cputime.py tt $(LOCKED_BENCHES) detector stage1 stage2 breakdown model compression

clean:
	rm -rf build
