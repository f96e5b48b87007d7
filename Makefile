# ----------------------------------------------------------------------------
# Makefile : set-up, main run and tests of antrate
# ----------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF    ?= signoff
export PYTHON_EXE
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS   := ngspice iverilog vvp $(SIGNOFF)

.PHONY: setup main test pytest signoff layout layout-plot hold-never-tracks \
        sine-run model-vs-sine stage1-tolerances run-time offset-record crossings flow plots clean

# ------------------------------------------------------------ set-up
# ngspice and Icarus come from Debian where the machine lacks them; signoff
# is installed on every machine of the project.
setup:
	@command -v ngspice >/dev/null && command -v iverilog >/dev/null || \
	    { apt-get update -qq && apt-get install -y -qq ngspice iverilog; }
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	    $(PYTHON_EXE) -m pip install --quiet --no-cache-dir klayout

# ------------------------------------------------------------ drawn core
# The GDS is built from the script and never committed.
layout: setup
	$(PYTHON_EXE) layout/core.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# ------------------------------------------------------------ main run
# The whole circuit at the typical corner, decoded. It simulates the drawn
# leaves, so their GDS comes first.
main: setup layout
	$(SIGNOFF) sim signoff/antrate.toml top_dc --corner tt --samples 0

# ------------------------------------------------------------ tests
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so that the short one adds no wall
# time; each one's output is printed once it ends.
signoff: layout
	@mkdir -p build/logs; status=0; pids=; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "---- signoff run $$config"; cat build/logs/signoff-$$name.log; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ------------------------------------------------------------ recorded runs
# A hold that never tracks, in a patched copy, to show that win_rms_pct
# sees stage 2. Its figure is recorded in the design review's recorded runs.
hold-never-tracks: setup
	rm -rf build/variants/hold_never_tracks
	mkdir -p build/variants/hold_never_tracks
	git ls-files -z | xargs -0 cp --parents -t build/variants/hold_never_tracks
	cd build/variants/hold_never_tracks && \
	    patch -p1 < tests/cases/hold_never_tracks.patch && \
	    $(PYTHON_EXE) layout/core.py && \
	    $(SIGNOFF) sim signoff/antrate.toml top_dc --corner tt --samples 0

# A sine at -6 dBFS through the whole circuit, 2048 fs1 cycles after 16.
sine-run: setup layout
	SINE_CYCLES=2048 SINE_DBFS=-6 $(SIGNOFF) sim benches/records.toml sine_run --corner tt --samples 0

# The model with the typical corner's block benches on the input of the
# recorded sine run, beside the transistors' figures.
model-vs-sine: setup layout
	$(PYTHON_EXE) -m benches.model_vs_sine

# The stage-1 block bench at the default tolerance, which every model run
# takes, and at reltol 1e-5, on the extracted core and on the schematic.
stage1-tolerances: setup layout
	$(SIGNOFF) sim benches/records.toml stage1_tolerances --corner tt --samples 0 --out build/stage1-tolerances
	$(SIGNOFF) sim benches/records.toml stage1_tolerances --corner tt --samples 0 --schematic --out build/stage1-tolerances-schematic

# The whole-circuit deck with Gear and KLU and with device bypass added, side
# by side, for the ratio of their CPU times.
run-time: setup layout
	$(SIGNOFF) sim benches/records.toml top_dc_klu --corner tt --samples 0 --out build/run-time-klu > build/run-time-klu.log 2>&1 & \
	$(SIGNOFF) sim benches/records.toml top_dc_bypass --corner tt --samples 0 --out build/run-time-bypass > build/run-time-bypass.log 2>&1; \
	wait; cat build/run-time-klu.log build/run-time-bypass.log

# Stage-1 offset over 30 fixed-seed mismatch samples at tt.
offset-record: setup layout
	$(SIGNOFF) sim benches/offset.toml offset1 --corner tt --samples 30 -j 3

# Short block benches at the crossings of the supply, temperature and
# passive ranges.
crossings: setup
	$(SIGNOFF) run benches/crossings.toml -j 3 --out build/crossings

# ------------------------------------------------------------ logic flow
# The logic through the stock OpenROAD flow on sky130hd, with its slack at
# the slow and fast corners.
flow:
	$(SIGNOFF) sim signoff/antrate.toml flow --corner tt --samples 0

# ------------------------------------------------------------ datasheet
# The datasheet's curves from the run folders that `make test` leaves.
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
