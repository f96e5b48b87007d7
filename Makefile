# ----------------------------------------------------------------------------
# Makefile : set-up, main run and tests of antrate
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS   := ngspice iverilog vvp $(SIGNOFF)

.PHONY: setup main test pytest signoff hold-never-tracks clean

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

# ------------------------------------------------------------ main run
# The whole circuit with its logic at the typical corner, decoded.
main: setup
	$(SIGNOFF) sim signoff/antrate.toml top_dc --corner tt --samples 0

# ------------------------------------------------------------ tests
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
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
	    $(SIGNOFF) sim signoff/antrate.toml top_dc --corner tt --samples 0

clean:
	rm -rf build
