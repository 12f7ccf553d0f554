# ------------------------------------------------------------------
# Makefile: zapsram8 build, tests and sign-off
# ------------------------------------------------------------------
SHELL      := /bin/bash
BUILD      := build
SPICE      := $(BUILD)/spice
XSCHEMRC   := xschem/xschemrc
PYTHON     ?= python3
export TMPDIR := /tmp

BLOCKS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(SPICE)/,$(addsuffix .spice,$(BLOCKS)))

.PHONY: all netlists clean

all: netlists

# ------------------------------------------------------------------
# Schematics to SPICE
# ------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
$(SPICE)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEMRC)
	@mkdir -p $(SPICE) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(SPICE) $<
	@test -s $@

clean:
	rm -rf $(BUILD)
