# murfrontend: 2.4 GHz IEEE 802.15.4 receive front end, IHP SG13G2.
# Tools the project needs: ngspice (45), signoff, python3 with numpy (pytest for the tests), make.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all chain bench gmid sizes test pytest signoff clean gds layout-plot

all: chain

# The main job: the whole chain at the typical corner, printing CG, gain step and power.
chain:
	signoff sim signoff/murfrontend.toml chain --corner $(CORNER) --out build/sim/chain

# One bench at one corner while designing: make bench BENCH=lna_ac CORNER=ss_cold
bench:
	signoff sim signoff/murfrontend.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the locked corners' process and temperature.
gmid:
	$(PYTHON) sizing/gmid.py

# Every block's sizes with their reasons (the hand-written SPICE in cells/ carries them).
sizes: gmid
	@for script in sizing/size_*.py; do echo "== $$script"; $(PYTHON) $$script || exit 1; done

# The test command: the measurement code's tests, then signoff whole on each configuration.
test: pytest gds signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

# Crossings, outside CI: each block's shortest bench (and the chain once) at slow-cold high supply,
# fast-hot low supply and passives against transistors; figures into build/crossings/figures.txt.
.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py

# mixer core layout
# build/gds/mixer_core.gds (never committed): kit PCells drawn one at a time by KLayout's Python
# ($$PYTHON_EXE), placed and wired by layout/mixer_core.py (gdstk); signoff/mixer_core.toml judges it.
# gdstk comes from requirements.txt: the venv's Python where there is one (.ci/run makes it).
PYTHON_EXE ?= python3
GDS_PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON))
gds:
	PYTHON_EXE=$(PYTHON_EXE) $(GDS_PYTHON) layout/mixer_core.py

# doc/mixer_core_layout.png, the layout picture of the datasheet (committed).
layout-plot: gds
	$(PYTHON_EXE) layout/plot.py

clean:
	rm -rf build

# datasheet (doc/datasheet.md), outside `make test`
# make plots RUN=build/signoff/murfrontend: the datasheet's PNGs in doc/ from the benches' own files
# in one signoff run or sim output folder (matplotlib, from requirements.txt: the venv's Python).
# make datasheet RUN=... RUN_LABEL="signoff run of commit abc1234": the figures tables of doc/datasheet.md.
RUN ?= build/signoff/murfrontend
RUN_LABEL ?= $(RUN)
DOC_PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON))
.PHONY: plots datasheet
plots:
	$(DOC_PYTHON) doc/plots.py $(RUN)

datasheet:
	$(DOC_PYTHON) doc/datasheet_figures.py $(RUN) --run "$(RUN_LABEL)"

# Low-gain IIP3 by a two-tone transient (DR-5) and the LNA's stability factor, outside CI.
# make iip3: the whole macro at ss_cold, low gain, code 8, two tones at fLO + 2.2 and 2.8 MHz at
# -30 and -24 dBm each (two ngspice runs of 8 us side by side, about 40 min); figures printed
# and written to build/iip3/figures.txt. Needs make gds (the mixer core's extraction).
.PHONY: iip3
iip3: gds
	$(PYTHON) benches/iip3_two_tone.py

# make stability: Rollett's K, |Delta| and mu of the LNA in the macro, 0.1..10 GHz, high and low gain,
# at tt and ss_cold (STAB_CORNERS="tt ff_cold" for others); build/stability/figures.txt.
STAB_CORNERS ?= tt ss_cold
.PHONY: stability
stability: gds
	$(PYTHON) benches/lna_stability.py $(STAB_CORNERS)
