# ==============================================================================
# Makefile  tachy-column channel
# ==============================================================================
PYTHON        ?= python3
CORES         ?= 2
SIGNOFF_FLAGS ?=
CONFIGS       := $(wildcard signoff/*.toml)
CONFIGS       := $(filter-out %.limits.toml,$(CONFIGS))

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all setup codes latch sequence layout picture boost-off stress-table model-figures logic flow test \
        unit signoff crossings half-fall clean

all: codes

# Python packages of requirements.txt, installed only when missing
# Each package's name is also its import name, so the list is read from requirements.txt alone.
setup:
	@packages=$$(sed -e 's/[#;<>=!~[ ].*//' requirements.txt) || exit 1; \
	for package in $$packages; do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || missing=1; \
	done; \
	if [ -n "$$missing" ]; then $(PYTHON) -m pip install --quiet -r requirements.txt; fi

# code sources of the benches
# Real file targets, so that a second make running beside the first leaves them alone.
CODE_FILES := $(wildcard bench/*_codes.sp)
codes: $(CODE_FILES)

$(CODE_FILES) &: bench/codes.py
	$(PYTHON) bench/codes.py

# line latch synthesised onto the kit's standard cells, as SPICE for the sequence bench
latch: build/latch/tachy_latch.sp

build/latch/tachy_latch.sp: rtl/tachy_latch.sv netlist/latch_cells.py
	$(PYTHON) netlist/latch_cells.py $@

# GDS of the drawn buffer and boost
# The kit's PCell library writes and removes fixed files in the temporary folder as it loads,
# so each drawing gets a private one, to avoid two builds at once removing each other's.
# layout always redraws, as the layout faults need; the GDS files are remade only when the
# script changes, so the main job and the tests can share them.
GDS := build/gds/tachy_buffer.gds build/gds/tachy_boost.gds
in_private_tmp = scratch=$$(mktemp -d) || exit 1; TMPDIR=$$scratch $(1); status=$$?; \
  rm -rf $$scratch; exit $$status

layout:
	@$(call in_private_tmp,$(LAYOUT_PYTHON) layout/draw.py build/gds)

$(GDS) &: layout/draw.py
	$(MAKE) layout

# picture of the drawn cells, committed, so never remade in CI
picture: $(GDS)
	@$(call in_private_tmp,$(LAYOUT_PYTHON) layout/picture.py build/gds doc/layout.png)

# rise and fall with and without the boost at every corner, schematic, into doc/boost.csv and its plot
# The copy holds the detector off through bench/boost_off.patch, so its boost rows miss
# and its run exits non-zero. boost_off.py fails on any figure that the copy did not print.
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
boost-off: setup codes
	rm -rf build/boost-off
	mkdir -p build/boost-off/copy
	git ls-files -z | xargs -0 cp --parents -t build/boost-off/copy
	patch -s -p1 -d build/boost-off/copy < bench/boost_off.patch
	signoff sim signoff/channel.toml step --schematic --samples 0 --corner $(CORNERS) \
	  -j $(CORES) --out build/boost-off/on
	-cd build/boost-off/copy && signoff sim signoff/channel.toml step --schematic --samples 0 \
	  --corner $(CORNERS) -j $(CORES) --out ../off
	$(PYTHON) bench/boost_off.py $(CORNERS) build/boost-off/on build/boost-off/off doc/boost.csv
	$(PYTHON) doc/plot_steps.py $(CORNERS) build/boost-off/on build/boost-off/off doc/step_corners.png

# whole channel through the code sequence at typical, on the drawn buffer and boost, with its plot
# CI gives SEQUENCE_PLOT a name under build/, so that the committed plot stays as it is.
SEQUENCE_PLOT ?= doc/sequence_tt.png

sequence: setup codes latch $(GDS)
	signoff sim signoff/channel.toml sequence --corner tt
	$(PYTHON) doc/plot_sequence.py build/signoff/channel.sim.sequence $(SEQUENCE_PLOT)

# every MOS's worst terminal voltages at the two 3.6 V corners, schematic, into doc/stress.csv
stress-table: setup codes latch
	signoff sim signoff/channel.toml sequence --schematic --samples 0 --corner ff_hot,fs_hot \
	  -j $(CORES) --out build/stress
	$(PYTHON) doc/stress_table.py build/stress/spec/sequence/ff_hot \
	  build/stress/spec/sequence/fs_hot doc/stress.csv

# model figures from the last run of bench model at every corner, in build/model
model-figures: setup
	$(PYTHON) doc/plot_model.py $(CORNERS) build/model doc

# line latch RTL in Icarus, and through the stock flow
logic:
	signoff sim signoff/channel.toml logic --corner tt --out build/sim-logic

flow:
	signoff sim signoff/channel.toml flow --corner tt --out build/sim-flow

# every configuration in signoff/, whole, and the tests of the measurement code
test: setup codes latch $(GDS) unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the blocks' own benches leave cores idle. Each
# log streams as it runs, each line headed by its configuration, and is kept in build/.
signoff:
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/$$name.signoff.status; \
	  { signoff run $(SIGNOFF_FLAGS) $$config 2>&1; echo $$? > build/$$name.signoff.status; } \
	    | tee build/$$name.signoff.log | sed -u "s/^/$$name | /" & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/$$name.signoff.status 2>/dev/null); \
	  echo "signoff run $$config: exit $${code:-none}"; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	exit $$status

# each block's shortest bench, the loops and the step at the corner crossings, outside CI, into
# doc/crossings.rst
# signoff exits 1 when a row misses at a crossing and still writes its report, so only a higher
# status stops here; the record's own failure fails the target.
crossings: setup codes latch $(GDS)
	rm -rf build/signoff/crossings
	signoff run -j $(CORES) bench/crossings.toml; status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) doc/crossings_record.py --command "signoff run -j $(CORES) bench/crossings.toml"

# half-scale fall, code 0 to 16 and back to 0, at every corner, a record that no row reads, into
# doc/half_fall.txt
half-fall: setup codes $(GDS)
	signoff sim bench/records.toml half_fall --samples 0 --corner $(CORNERS) -j $(CORES) \
	  --out build/half-fall > build/half-fall.log 2>&1; status=$$?; cat build/half-fall.log; \
	[ $$status -eq 0 ] || exit $$status
	{ echo "Generated by make half-fall at commit $$(git rev-parse --short HEAD): half-scale fall"; \
	  echo "(code 16 to 0) of the channel on the drawn and extracted buffer and boost."; \
	  grep '^half_fall ' build/half-fall.log; } > doc/half_fall.txt

clean:
	rm -rf build spec
