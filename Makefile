# ==============================================================================
# Makefile                 arnica-spine builds, benches and tests
# ==============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/arnica.toml
CORNER  ?= tt
BENCH   ?= osc
MODEL    = build/signoff/arnica.sim.model/spec/model/$(CORNER)
RUN      = build/signoff/arnica.sim.loop/spec/loop/$(CORNER)
FULL     = build/signoff/loop_full.sim.loop_full/spec/loop_full/tt
PLOTS    = build/plots

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp

RTL = $(wildcard rtl/*.sv)

# The benches keep each finished ngspice run in build/spice-cache, keyed by all
# that it reads (benches/run_cache.py), so that benches of one run share their
# identical runs. Every target that runs a bench empties it first, so that each
# figure comes from a simulation in that run.
FRESH = rm -rf build/spice-cache

.PHONY: all requirements model logic layout extract loop loop-full band-settle flow figures bench test signoff clean

# ------------------------------------------------------------------------------
# Main job: the model bench at typical
# ------------------------------------------------------------------------------
# The model bench characterises every block at the corner and prints the
# datasheet's loop figures in a few CPU minutes.
all: model

requirements:
	@$(PYTHON) -c 'import sys, importlib.metadata as meta; \
	have = {d.metadata["Name"].lower(): d.version for d in meta.distributions()}; \
	pins = [line.strip().split("==") for line in open("requirements.txt") if "==" in line]; \
	sys.exit(any(have.get(name.lower()) != pin for name, pin in pins))' \
	|| $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

model: requirements logic
	$(FRESH)
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: build/logic/loop_cosim.vvp

# ------------------------------------------------------------------------------
# ring_core layout, drawn from the kit's device cells
# ------------------------------------------------------------------------------
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/ring_core.gds

build/gds/ring_core.gds: layout/ring_core.py
	mkdir -p $(@D)
	klayout -zz -r layout/ring_core.py -rd out=$@

# Magic's extraction, with each array's identical fingers written as one
# instance with a multiplier (the drawn block's sign-off simulates it), and the
# schematic with that wiring lumped per net (the other benches simulate it)
extract: build/extracted/ring_core_fingers.spice build/extracted/ring_core_lumped.spice

build/extracted/ring_core.spice: build/gds/ring_core.gds circuits/ring_core.spice
	signoff extract signoff/ring_core.toml ring_core -D fingers=

build/extracted/ring_core_fingers.spice: build/extracted/ring_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

build/extracted/ring_core_lumped.spice: build/extracted/ring_core.spice layout/lump_wiring.py circuits/ring_core.spice
	$(PYTHON) layout/lump_wiring.py circuits/ring_core.spice $< ring_core vss $@ \
	    $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

doc/figures/ring_core_layout.png: build/gds/ring_core.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

build/logic/loop_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s loop_cosim -o $@ $(RTL)

# The lock transient is drawn from this run's settling wave even where a row
# is missed (signoff then exits 1); make still ends with signoff's status. The
# old wave is removed first, so a run that wrote none draws nothing.
loop: requirements logic
	$(FRESH)
	rm -f $(RUN)/settle_32.dat
	mkdir -p $(PLOTS)
	status=0; signoff sim $(CONFIG) loop --corner $(CORNER) || status=$$?; \
	$(PYTHON) benches/plot_lock.py $(RUN)/settle_32.dat $(PLOTS)/lock_transient.png \
	    "settling run at N = 32, split form (schematic blocks, fitted ring), loop bench at $(CORNER)" \
	    && exit $$status

# committed plots, from runs at tt
figures: requirements logic doc/figures/ring_core_layout.png
	$(FRESH)
	signoff sim $(CONFIG) model --corner tt
	cp build/signoff/arnica.sim.model/spec/model/tt/phase_noise_by_source.png doc/figures/
	$(MAKE) loop CORNER=tt PLOTS=doc/figures

# whole loop on transistors at tt, about 75 CPU minutes; results go to the README
loop-full: requirements logic
	$(FRESH)
	signoff sim signoff/make/loop_full.toml loop_full --corner tt
	mkdir -p $(PLOTS)
	$(PYTHON) benches/plot_lock.py $(FULL)/loop_wave.dat $(PLOTS)/lock_transient_full.png \
	    "closed loop on transistors (schematic), loop_full bench at tt"

# ring drift after a band change, at ff where the bank nodes drift most
band-settle: requirements
	$(FRESH)
	signoff sim signoff/make/band_settle.toml band_settle --corner ff

# the logic through the stock OpenROAD flow on 2 cores
flow: requirements
	$(FRESH)
	signoff sim $(CONFIG) flow --corner tt

# ------------------------------------------------------------------------------
# One bench at one corner while designing: make bench BENCH=osc CORNER=ss
# ------------------------------------------------------------------------------
bench: logic
	$(FRESH)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: requirements logic
	$(PYTHON) -m pytest -q -p no:cacheprovider model tests

signoff: logic
	$(FRESH)
	signoff run $(CONFIG)

clean:
	rm -rf build
