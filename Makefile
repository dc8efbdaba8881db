PYTHON ?= python3
CONFIG := signoff/kirbeta.toml
STAMP := build/.setup

.PHONY: all setup rtl layout gmid loopfit demo test signoff mismatch crossings clockstop startfast plots clean

all: rtl

# SET-UP
setup: $(STAMP)

$(STAMP): pyproject.toml
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest gdstk matplotlib
	touch $@

# RTL
rtl: build/rtl/kb_ctrl.vvp

build/rtl/kb_ctrl.vvp: rtl/kb_ctrl.sv rtl/kb_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# LAYOUT
# The core's GDS and a picture of it go to build/layout/ only.
layout: setup
	$(PYTHON) layout/core.py --picture

# DESIGN TABLES
gmid: setup
	$(PYTHON) tools/gmid.py

loopfit: setup rtl layout
	$(PYTHON) tools/loopfit.py

# THREE DC INPUTS AT TT ON TRANSISTORS
# signoff sim ends with status 1 when a row misses; the words are printed either way, and a run that
# gave none fails at the grep.
demo: setup rtl layout
	-signoff sim $(CONFIG) dc --corner tt
	grep -E '^(word|beta|error_lsb)' build/signoff/kirbeta.sim.dc/spec/dc/tt/post.log

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	signoff run $(CONFIG)

# RECORDS OUTSIDE CI
CORES ?= 2

mismatch: setup rtl layout
	$(PYTHON) tools/mismatch.py $(CORES)

crossings: setup rtl layout
	$(PYTHON) tools/crossings.py $(CORES)

# A clock held low for 20 us in a sample cycle at tt, then the next two words decoded
clockstop: setup rtl layout
	-signoff sim $(CONFIG) clockstop --corner tt --out build/clockstop
	grep -E '^(word|beta|error_lsb)' build/clockstop/spec/clockstop/tt/post.log

# A 0.5 us supply ramp and a one-cycle reset at the three corners: the start-up bench's figures
startfast: setup rtl layout
	-signoff sim $(CONFIG) startfast --corner tt,ss_cold,ff_hot -j 3 --out build/startfast
	cat build/startfast/spec/startfast/*/post.log

# DATASHEET PLOTS
# From the run folders of a sign-off run (RUNS), into doc/
RUNS ?= build/signoff/kirbeta/spec

plots: setup
	$(PYTHON) tools/plots.py $(RUNS)

clean:
	rm -rf build
