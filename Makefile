# ---------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of decalock
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/decalock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typ
export PDK_ROOT ?= /opt/pdk

.PHONY: all lock check test signoff bench presets plots crossings clean

all: check

include rtl/rtl.mk

# typical-corner transistor lock, both lock points
lock: track-cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

# tests, then every sign-off configuration
check: test signoff

test: track-test track-cosim
	$(PYTHON) -m pytest -q tests

# A bench command holds one of signoff's slots but runs two or three ngspice
# runs at once; twelve slots start the loop's three corners with the first wave
SIGNOFF_SLOTS ?= 12

signoff: track-cosim
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run -j $(SIGNOFF_SLOTS) $$config || status=1; \
	done; exit $$status

# one bench at one corner: make bench BENCH=tune CORNER=slow
bench: track-cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# preset codes from free-running runs of the loop deck (writes benches/presets.json)
presets: track-cosim
	signoff sim $(CONFIG) presets --corner $(CORNER)

# figures for the datasheet from the last bench runs
plots:
	$(PYTHON) -m benches.plots

# each block's shortest bench at the corners' crossings, outside CI: doc/crossings.md
crossings:
	$(PYTHON) -m benches.pvt_crossings $(BENCHES)

clean:
	rm -rf build
