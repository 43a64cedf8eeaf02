# ---------------------------------------------------------------------------
# Makefile  builds the ratcol netlists, logic and stimuli
# ---------------------------------------------------------------------------
CELLS   := bitcell wldrv precharge colmux wrdrv sa outlatch timer ctrl
PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells schematics netlists rtl stimuli test signoff demo clean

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
	cd cells && for cell in $(CELLS); do $(PYTHON) $$cell.py || exit 1; done

# ---------------------------------------------------------------------------
# Regular levels and bench netlists typed out by scripts
# ---------------------------------------------------------------------------
netlists:
	$(PYTHON) netlist/gen_levels.py
	$(PYTHON) benches/gen_macro.py

# ---------------------------------------------------------------------------
# Calibration logic for d_cosim
# ---------------------------------------------------------------------------
rtl: build/rtl/ratcol_cal.vvp

build/rtl/ratcol_cal.vvp: rtl/ratcol_cal.sv rtl/ratcol_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s ratcol_cal_cosim $^

# ---------------------------------------------------------------------------
# Stimuli, tests, sign-off
# ---------------------------------------------------------------------------
stimuli:
	$(PYTHON) -m ratcol.stimulus benches/stim

test:
	$(PYTHON) -m pytest -q

# signoff runs as many simulations at once as it has CPUs, and one macro
# transient holds about 3.4 GB. It gets only as many CPUs as the memory
# holds at SIM_GB a simulation, leaving 2 GB for the rest.
SIM_GB ?= 4

signoff: all
	@mem=$$(awk '/^MemAvailable:/ {print int($$2 / 1048576)}' /proc/meminfo); \
	cpus=$$($(PYTHON) -c "import os; n = max(1, min(len(os.sched_getaffinity(0)), ($$mem - 2) // $(SIM_GB))); \
	print(','.join(map(str, sorted(os.sched_getaffinity(0))[:n])))"); \
	echo "signoff on CPUs $$cpus ($$mem GB available, $(SIM_GB) GB a simulation)"; \
	for config in $(CONFIGS); do taskset -c $$cpus signoff run $$config || exit 1; done

demo: all
	signoff sim signoff/ratcol.toml checkerboard --corner tt

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Runs outside the sign-off run, results recorded in doc/design_review.rst
# ---------------------------------------------------------------------------
.PHONY: calce late flop setuphold
calce: all
	signoff sim signoff/ratcol.toml calce --corner tt

late: all
	signoff sim signoff/ratcol.toml late --corner fs_cold
	signoff sim signoff/ratcol.toml late --corner sf_hot

flop: all
	signoff sim signoff/ratcol.toml flop --corner ss_cold
	signoff sim signoff/ratcol.toml flop --corner sf_hot

# setup and hold of A, D, WE and CE at every corner, two corners at a time
setuphold: all
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m ratcol.setuphold --record doc/setuphold.txt
