# ---------------------------------------------------------------------------
# Makefile  builds the ratcol netlists, logic and layout
# ---------------------------------------------------------------------------
CELLS   := bitcell wldrv precharge colmux wrdrv sa outlatch timer ctrl
HOST    ?= python3
VENV    := $(CURDIR)/build/venv
PYTHON  := $(VENV)/bin/python3
# signoff's command benches call python3 from PATH, so every run that reaches
# them puts the project's virtual environment first
RUN     := PATH="$(VENV)/bin:$$PATH" PYTHONPATH="$(CURDIR)/src"
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells schematics schematic-png netlists rtl flow layout packages test signoff demo clean

all: cells rtl

# ---------------------------------------------------------------------------
# Leaf cells
# ---------------------------------------------------------------------------
cells: $(CELLS:%=build/%.spice)

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no subcircuit $*" >&2; rm -f $@; exit 1)

schematics:
	cd cells && for cell in $(CELLS); do $(HOST) $$cell.py || exit 1; done

# pictures of the sa and timer schematics for the documents (doc extra)
schematic-png: cells/sa.sch cells/timer.sch packages
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet -e ".[doc]"
	$(RUN) $(PYTHON) doc/img/schematics_png.py

# ---------------------------------------------------------------------------
# Regular levels and bench netlists typed out by scripts
# ---------------------------------------------------------------------------
netlists:
	$(HOST) netlist/gen_levels.py
	$(HOST) benches/gen_macro.py
	$(HOST) benches/gen_short.py

# ---------------------------------------------------------------------------
# Calibration logic for d_cosim
# ---------------------------------------------------------------------------
rtl: build/rtl/ratcol_cal.vvp

build/rtl/ratcol_cal.vvp: rtl/ratcol_cal.sv rtl/ratcol_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s ratcol_cal_cosim $^

# ---------------------------------------------------------------------------
# Calibration logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Every run starts afresh in build/flow, on two threads, and ends with the
# figures of the flow bench.
flow: packages
	flow/run.sh build/flow
	$(RUN) $(PYTHON) -m ratcol.flow --read --work build/flow

# ---------------------------------------------------------------------------
# Drawn column slice
# ---------------------------------------------------------------------------
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl </dev/null
	@test -s $@ || (echo "Magic wrote no $@" >&2; exit 1)

# ---------------------------------------------------------------------------
# Python packages, tests, sign-off
# ---------------------------------------------------------------------------
# The measurement code and its test runner install themselves on first use
# into a virtual environment of this clone, because the system interpreter
# may refuse packages and another clone's install would run its own code.
packages: $(VENV)/packages.stamp

$(VENV)/packages.stamp: pyproject.toml
	@rm -rf $(VENV)
	$(HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

test: all packages
	$(RUN) OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

# signoff runs as many simulations at once as it has CPUs. A whole macro
# run with the extracted slice peaked at 4.9 GB at ss_cold, and its ngspice
# at 4.43 GB at tt and ss_cold, so signoff gets only as many CPUs as the
# memory holds at SIM_GB a simulation, leaving 2 GB for the rest. The
# recalibration run (6.2 GB) is not part of the sign-off run.
SIM_GB ?= 5

signoff: all layout packages
	@mem=$$(awk '/^MemAvailable:/ {print int($$2 / 1048576)}' /proc/meminfo); \
	cpus=$$($(PYTHON) -c "import os; n = max(1, min(len(os.sched_getaffinity(0)), ($$mem - 2) // $(SIM_GB))); \
	print(','.join(map(str, sorted(os.sched_getaffinity(0))[:n])))"); \
	echo "signoff on CPUs $$cpus ($$mem GB available, $(SIM_GB) GB a simulation)"; \
	for config in $(CONFIGS); do $(RUN) taskset -c $$cpus signoff run $$config || exit 1; done

# The macro run takes many minutes. It runs in the foreground, so Ctrl-C
# reaches signoff, which ends the simulation, and its own folder keeps the
# sign-off run's results. The bench's phase and simulated time are followed
# while it runs, and every figure is printed at the end.
DEMO_DIR = build/demo
DEMO_RUN = $(DEMO_DIR)/spec/macro/tt

demo: all layout packages
	@rm -rf $(DEMO_DIR)
	@tail -F -n +1 --pid=$$$$ $(DEMO_RUN)/progress.log 2>/dev/null & follow=$$!; \
	$(RUN) signoff sim signoff/ratcol.toml macro --corner tt --out $(DEMO_DIR) > build/demo.out 2>&1; \
	status=$$?; sleep 1; kill $$follow 2>/dev/null; \
	cat build/demo.out; echo "--- figures ($(DEMO_RUN)/command.log)"; \
	grep -E '^[A-Za-z0-9_]+ = ' $(DEMO_RUN)/command.log || status=1; \
	exit $$status

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Runs outside the sign-off run, results recorded in doc/design_review.rst
# ---------------------------------------------------------------------------
.PHONY: calce late flop mismatch recal drift noise crossings size setuphold yield
calce: all layout packages
	$(RUN) signoff sim signoff/ratcol.toml calce --corner tt

late: all layout packages
	$(RUN) signoff sim signoff/ratcol.toml late --corner fs_cold
	$(RUN) signoff sim signoff/ratcol.toml late --corner sf_hot

flop: all layout packages
	$(RUN) signoff sim signoff/ratcol.toml flop --corner ss_cold
	$(RUN) signoff sim signoff/ratcol.toml flop --corner sf_hot

# one mismatch draw at tt, calibrated with and without the step guard
mismatch: all layout packages
	$(RUN) signoff sim signoff/ratcol.toml mismatch --corner tt --out build/mismatch
	$(RUN) signoff sim signoff/ratcol.toml mismatch_unguarded --corner tt --out build/mismatch_unguarded

# reset in the middle of a write, supply moved, recalibration, read-back
recal: all layout packages
	$(RUN) signoff sim signoff/ratcol.toml recal --corner tt --out build/recal

# trim at 1.8 V and 27 C, read across the range: the recalibration rule
drift: all packages
	$(RUN) signoff sim signoff/ratcol.toml sa_drift --corner tt --samples 20 --out build/drift
	$(RUN) $(PYTHON) -m ratcol.drift --summary build/drift/spec/sa_drift > doc/drift_record.txt

# latch noise from decisions under seeded noise, amplifier leaf, 20 samples
noise: all packages
	$(RUN) signoff sim signoff/ratcol.toml sa_noise --corner tt --samples 20 --out build/noise

# each block's shortest bench at slow and cold, and at fast and hot at 1.62 V
crossings: all layout packages
	for bench in bitcell sa_trim sa_offset slice_trim short; do \
	  $(RUN) signoff sim benches/crossings.toml $$bench --corner ss_cold,ff_hot_low --out build/crossings_$$bench || exit 1; \
	done

# Gaussian-process sizing of the sense amplifier, about 45 CPU minutes on two
# cores. It writes doc/sizing_record.txt, which is committed.
size: cells packages
	$(RUN) OMP_NUM_THREADS=1 $(PYTHON) -m ratcol.sizing --initial 10 --budget 36 --seed 1 \
		--record doc/sizing_record.txt --work build/sizing

# setup and hold of A, D, WE and CE at every corner, two corners at a time
setuphold: all packages
	$(RUN) $(PYTHON) -m ratcol.setuphold --record doc/setuphold.txt

# Calibration yield of the model: COUNT samples of 16 columns at each corner,
# calibrated by the trim-search RTL, with offset, step and noise figures from
# 20 sa_offset mismatch samples a corner. FIGURES=table.csv takes the
# transistor figures from a table instead of simulating them, and
# NOISE=figure names the sa_offset noise figure (default noise_uv).
COUNT ?= 500
SEED  ?= 1

yield: $(if $(FIGURES),packages,all layout packages)
	$(RUN) $(PYTHON) -m ratcol.yield_run --count '$(COUNT)' --seed '$(SEED)' --record doc/yield_record.txt \
		$(if $(FIGURES),--figures $(FIGURES)) $(if $(NOISE),--noise-figure $(NOISE))
