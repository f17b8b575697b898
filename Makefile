# murfrontend: 2.4 GHz IEEE 802.15.4 receive front end, IHP SG13G2.
# Tools the project needs: ngspice (45), signoff, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python as
# $PYTHON_EXE, make and python3 with venv; the Python packages come from requirements.txt (build/venv).

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)

# The project's Python: a venv in build/venv with requirements.txt (numpy, pytest, gdstk, matplotlib),
# made when it is missing or older than requirements.txt. Its bin/ comes first on PATH, so the benches'
# `python3` (signoff's post-scripts and command benches) is the venv's too.
VENV := build/venv
GDS := build/gds/mixer_core.gds
# the core's extraction (signoff extract), and the same with its MOS fingers merged back into the
# schematic's instances, which every bench of the macro simulates (layout/merge_fingers.py)
EXTRACTED := build/extracted/mixer_core.spice
CORE_NETLIST := build/extracted/mixer_core_merged.spice
VENV_READY := $(VENV)/requirements.done
PYTHON ?= $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all chain bench gmid sizes test pytest signoff clean gds layout-plot venv ledger

all: chain

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The main job: the whole chain at the typical corner, printing CG, gain step and power. The mixer
# core's GDS and extraction come first: every bench simulates the extraction.
chain: $(VENV_READY) $(CORE_NETLIST)
	signoff sim signoff/murfrontend.toml chain --corner $(CORNER) --out build/sim/chain

# One bench at one corner while designing: make bench BENCH=lna_ac CORNER=ss_cold
bench: $(VENV_READY) $(CORE_NETLIST)
	signoff sim signoff/murfrontend.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the locked corners' process and temperature.
gmid: $(VENV_READY)
	$(PYTHON) sizing/gmid.py

# Every block's sizes with their reasons (the hand-written SPICE in cells/ carries them).
sizes: gmid
	@for script in sizing/size_*.py; do echo "== $$script"; $(PYTHON) $$script || exit 1; done

# The test command: the measurement code's tests, the drawn core's own checks (antenna rules,
# extracted pair capacitances), then signoff whole on each configuration.
test: pytest gds antenna caps signoff

pytest: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

signoff: $(VENV_READY) $(CORE_NETLIST)
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

# Crossings, outside CI: each block's shortest bench (and the chain once) at slow-cold high supply,
# fast-hot low supply and passives against transistors; figures into build/crossings/figures.txt.
.PHONY: crossings
crossings: $(VENV_READY) $(CORE_NETLIST)
	$(PYTHON) benches/crossings.py

# mixer core layout
# build/gds/mixer_core.gds (never committed): kit PCells drawn one at a time by KLayout's Python
# ($$PYTHON_EXE), placed and wired by layout/mixer_core.py (gdstk); signoff/mixer_core.toml judges it.
# gdstk comes from requirements.txt (the venv). `make gds` always redraws; benches need only $(GDS),
# drawn when it is missing or older than the layout scripts.
PYTHON_EXE ?= python3
gds: $(VENV_READY)
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) layout/mixer_core.py

$(GDS): $(wildcard layout/*.py) | $(VENV_READY)
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) layout/mixer_core.py

# doc/mixer_core_layout.png, the layout picture of the datasheet (committed).
layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot.py

# The kit's antenna deck (rules 7.1) on the core, one thread, which the sign-off does not run:
# zero violations in a report that exists and parses (layout/antenna.py; report in build/antenna/).
.PHONY: antenna caps
antenna: gds
	$(PYTHON) layout/antenna.py build/gds/mixer_core.gds

# The core's extracted IFP/IFN and LOP/LON capacitances, each pair within 2 % (layout/caps.py on the
# netlist that `signoff extract` writes to build/extracted/).
caps: $(EXTRACTED)
	$(PYTHON) layout/caps.py $(EXTRACTED)

$(EXTRACTED): $(GDS) cells/mixer_core.spice
	signoff extract signoff/mixer_core.toml

# Magic extracts one MOS instance a finger (152, against the schematic's 30); merged back into the
# schematic's instances (each m of one finger, so the model sees the same fingers) the macro's
# transients run a third faster (design notes, "Sign-off time").
$(CORE_NETLIST): $(EXTRACTED) cells/mixer_core.spice | $(VENV_READY)
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED) cells/mixer_core.spice $@

clean:
	rm -rf build

# datasheet (doc/datasheet.md), outside `make test`
# make plots RUN=build/signoff/murfrontend: the datasheet's PNGs in doc/ from the benches' own files
# in one signoff run or sim output folder (matplotlib, from requirements.txt: the venv's Python).
# make datasheet RUN=... RUN_LABEL="signoff run of commit abc1234": the figures tables of doc/datasheet.md.
RUN ?= build/signoff/murfrontend
RUN_LABEL ?= $(RUN)
.PHONY: plots datasheet
plots: $(VENV_READY)
	$(PYTHON) doc/plots.py $(RUN)

datasheet: $(VENV_READY)
	$(PYTHON) doc/datasheet_figures.py $(RUN) --run "$(RUN_LABEL)"

# make ledger RUN=build/signoff/murfrontend: per bench, jobs, CPU-minutes and the longest job of one
# signoff output folder, from its files' times (doc/ledger.py; it judges nothing)
ledger:
	$(PYTHON) doc/ledger.py $(RUN)

# IIP3 by a two-tone transient (DR-5) and the LNA's stability factor, outside CI.
# make iip3: the whole macro at code 8, two tones at fLO + 2.2 and 2.8 MHz, in two cases: low gain
# at ss_cold (-30 and -24 dBm each) and high gain at tt (-45 and -39 dBm each); four ngspice runs of
# 8 us, two side by side (about 35 min a run, 70 min in all); each IM3 product is split between LNA
# and mixer from LNAOUT. Figures printed and written to build/iip3/figures.txt. Needs make gds (the
# mixer core's extraction).
.PHONY: iip3
iip3: $(VENV_READY) $(CORE_NETLIST)
	$(PYTHON) benches/iip3_two_tone.py

# make stability: Rollett's K, |Delta| and mu of the LNA in the macro, 0.1..10 GHz, high and low gain,
# at tt and ss_cold (STAB_CORNERS="tt ff_cold" for others); build/stability/figures.txt.
STAB_CORNERS ?= tt ss_cold
.PHONY: stability
stability: $(VENV_READY) $(CORE_NETLIST)
	$(PYTHON) benches/lna_stability.py $(STAB_CORNERS)
