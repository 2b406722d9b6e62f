# ==============================================================================
# Makefile                 arnica-spine builds, benches and tests
# ==============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/arnica.toml
CORNER  ?= tt
BENCH   ?= osc
RUN      = build/signoff/arnica.sim.loop/spec/loop/$(CORNER)
FULL     = build/signoff/loop_full.sim.loop_full/spec/loop_full/tt

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp

RTL = $(wildcard rtl/*.sv)

.PHONY: all logic loop loop-full bench test signoff clean

# ------------------------------------------------------------------------------
# Main job: the closed loop at typical
# ------------------------------------------------------------------------------
all: loop

logic: build/logic/loop_cosim.vvp

build/logic/loop_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s loop_cosim -o $@ $(RTL)

loop: logic
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py $(RUN)/settle.dat doc/figures/lock_transient.png

# whole loop on transistors at tt, about 75 CPU minutes; results go to the README
loop-full: logic
	signoff sim signoff/make/loop_full.toml loop_full --corner tt
	$(PYTHON) benches/plot_lock.py $(FULL)/loop_wave.dat doc/figures/lock_transient_full.png \
	    "closed loop on transistors (schematic), loop_full bench at tt"

# ------------------------------------------------------------------------------
# One bench at one corner while designing: make bench BENCH=osc CORNER=ss
# ------------------------------------------------------------------------------
bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: logic
	$(PYTHON) -m pytest -q -p no:cacheprovider model tests

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build
