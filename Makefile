# ==============================================================================
# Makefile  tachy-column channel
# ==============================================================================
PYTHON        ?= python3
CORES         ?= 2
RUNS          ?= build/crossings
SIGNOFF_FLAGS ?=
PACKAGES      := matplotlib numpy pytest
CONFIGS       := $(wildcard signoff/*.toml)
CONFIGS       := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup codes sequence test unit signoff crossings clean

all: codes

# Python packages of the plot, the tests and the scripts, installed only when missing
setup:
	@for package in $(PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || missing=1; \
	done; \
	if [ -n "$$missing" ]; then $(PYTHON) -m pip install --quiet -r requirements.txt; fi

# code sources of the benches
codes:
	$(PYTHON) bench/codes.py

# whole channel through the code sequence at typical, with its plot
sequence: setup codes
	signoff sim signoff/channel.toml sequence --corner tt
	$(PYTHON) doc/plot_sequence.py build/signoff/channel.sim.sequence doc/sequence_tt.png

# every configuration in signoff/, whole, and the tests of the measurement code
test: setup codes unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $(SIGNOFF_FLAGS) $$config || status=1; \
	done; exit $$status

# each block's shortest bench at the corner crossings, outside CI
crossings: setup codes
	$(PYTHON) bench/crossings.py --runs $(RUNS) -j $(CORES)

clean:
	rm -rf build spec
