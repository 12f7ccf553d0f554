# ------------------------------------------------------------------
# Makefile: zapsram8 build, tests and sign-off
# ------------------------------------------------------------------
SHELL      := /bin/bash
BUILD      := build
SPICE      := $(BUILD)/spice
XSCHEMRC   := xschem/xschemrc
PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

BLOCKS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(SPICE)/,$(addsuffix .spice,$(BLOCKS)))
PATTERNS   := function_full function_corners read_access read_access_long write_time rbl_droop read_energy interlocks standby_leakage

.PHONY: all netlists generated layout views controller cosim stimulus check signoff test function devices blocks crossings periods curves clean

all: netlists generated layout controller cosim stimulus

# ------------------------------------------------------------------
# Schematics to SPICE
# ------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
$(SPICE)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) $(XSCHEMRC)
	@mkdir -p $(SPICE) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(SPICE) $<
	@test -s $@

# ------------------------------------------------------------------
# Typed-out netlists
# ------------------------------------------------------------------
# The committed array, slice and core netlists are compared with these by
# the sign-off's rebuilt check.
generated: $(BUILD)/generated/zapsram8_array.spice

$(BUILD)/generated/zapsram8_array.spice: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py $(BUILD)/generated

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
# Each drawn block has a folder of its own, which starts empty because
# Magic loads a .mag it finds before drawing.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN      := array rows columns corner

layout: $(foreach block,$(DRAWN),$(BUILD)/layout/$(block)/zapsram8_$(block).gds)

define drawn_block
$(BUILD)/layout/$(1)/zapsram8_$(1).gds: layout/zapsram8_$(1).tcl layout/zapsram8_draw.tcl
	rm -rf $(BUILD)/layout/$(1)
	mkdir -p $(BUILD)/layout/$(1)
	cd $(BUILD)/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/zapsram8_$(1).tcl < /dev/null > magic.log 2>&1
	@test -s $$@
endef
$(foreach block,array rows columns corner,$(eval $(call drawn_block,$(block))))

# Views of the built layout for the README and the datasheet
views: layout
	$(PYTHON_EXE) layout/render_views.py $(BUILD)/layout doc

# ------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------
CTRL_JSON    := $(BUILD)/syn/zapsram8_ctrl.json
CTRL_VERILOG := $(BUILD)/syn/zapsram8_ctrl.v

controller: $(SPICE)/zapsram8_ctrl.spice $(CTRL_VERILOG)

# One Yosys run writes both netlists: the benches simulate the JSON and the
# flow places and routes the Verilog.
$(CTRL_JSON) $(CTRL_VERILOG) &: rtl/zapsram8_ctrl.sv syn/zapsram8_ctrl.tcl
	@mkdir -p $(BUILD)/syn
	yosys -q -l $(BUILD)/syn/zapsram8_ctrl.log -c syn/zapsram8_ctrl.tcl

$(SPICE)/zapsram8_ctrl.spice: $(CTRL_JSON) syn/netlist_to_spice.py
	@mkdir -p $(SPICE)
	$(PYTHON) syn/netlist_to_spice.py $(CTRL_JSON) $@

cosim: $(BUILD)/cosim/zapsram8_ctrl_cosim.vvp

$(BUILD)/cosim/zapsram8_ctrl_cosim.vvp: rtl/zapsram8_ctrl.sv rtl/zapsram8_ctrl_cosim.sv
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -s zapsram8_ctrl_cosim -o $@ $^

# ------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------
stimulus: $(addprefix $(BUILD)/stimulus/,$(addsuffix .spice,$(PATTERNS)))

$(BUILD)/stimulus/%.spice: scripts/patterns.py
	$(PYTHON) scripts/patterns.py $(BUILD)/stimulus $*

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
check:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; the last line of each is its verdict.
# Each macro simulation holds about 2.8 GB, because the kit's models take
# about 0.8 MB a transistor. The blocks' own configurations are short and
# run one after another on one worker beside the macro's, whose workers
# are capped at six so that both fit in 24 GB. Their output follows the
# macro's.
MACRO         := signoff/zapsram8.toml
BLOCK_CONFIGS := $(filter-out $(MACRO),$(CONFIGS))
SIGNOFF_JOBS  ?= $(shell n=$$(nproc); echo $$(( n < 7 ? (n > 1 ? n - 1 : 1) : 6 )))

signoff: all
	@mkdir -p $(BUILD)/signoff-runs
	@( for config in $(BLOCK_CONFIGS); do \
	     name=$$(basename $$config .toml); \
	     signoff run -j 1 $$config > $(BUILD)/signoff-runs/$$name.log 2>&1; \
	     echo $$? > $(BUILD)/signoff-runs/$$name.status; \
	   done ) & \
	status=0; \
	echo "=== signoff run $(MACRO)"; \
	signoff run -j $(SIGNOFF_JOBS) $(MACRO) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; \
	  cat $(BUILD)/signoff-runs/$$name.log; \
	  test "$$(cat $(BUILD)/signoff-runs/$$name.status)" = 0 || status=1; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; exit $$status

test: all check signoff

# ------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------
# The whole 256-bit pattern at the typical corner.
function: all
	signoff sim signoff/zapsram8.toml function_full --corner tt

# Each device's off current at ff and on current at ss, and one bitcell's
# standby current at ff with either value stored.
devices: netlists
	cd benches/design && ngspice -b devices_off.sp | grep '^i_off'
	cd benches/design && ngspice -b devices_on.sp | grep '^i_on'
	cd benches/design && ngspice -b cell_leakage.sp | grep '^i_cell'

# Each block check at the corner written in its deck, logs in build/blocks.
blocks: netlists controller cosim
	@mkdir -p $(BUILD)/blocks
	cd benches/blocks && for deck in *.sp; do \
	  echo "=== $$deck"; ngspice -b $$deck > ../../$(BUILD)/blocks/$${deck%.sp}.log 2>&1 || exit 1; \
	done

# Each block's shortest sign-off bench once, without mismatch, at the
# crossings of the supply, temperature and process ranges, with read
# access and droop on the extracted array. The results go
# into doc/crossings.rst by hand, failures too.
CROSSINGS := ss_hot_low,ss_cold_high,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high

crossings: all
	signoff sim benches/crossings/crossings.toml hold_margin read_margin write_margin interlocks read_access rbl_droop \
	  --corner $(CROSSINGS) --samples 0 -j $(SIGNOFF_JOBS) --out $(BUILD)/crossings

# ------------------------------------------------------------------
# Minimum period
# ------------------------------------------------------------------
# function_period at each corner's period in scripts/patterns.py, one
# corner at a time, logs in build/periods.
PERIOD_CORNERS := tt ss ff sf fs

periods: all $(foreach corner,$(PERIOD_CORNERS),$(BUILD)/stimulus/function_period_$(corner).spice)
	@status=0; for corner in $(PERIOD_CORNERS); do \
	  signoff sim benches/periods/periods.toml period_$$corner --corner $$corner --out $(BUILD)/periods/$$corner \
	    || status=1; \
	done; exit $$status

# ------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------
# Read access against VDD from the model, standby current against
# temperature, the hold butterfly and the critical read's waveforms, as
# PNGs in doc. plots.py needs matplotlib, which CI does not install.
CURVES_JOBS ?= 5

curves: all
	signoff sim benches/curves/curves.toml model_curve --corner tt,ss,ff,sf,fs --at vdd=1.5,1.65,1.8,1.98 \
	  --samples 0 -j $(CURVES_JOBS) --out $(BUILD)/curves/model
	signoff sim signoff/zapsram8.toml standby_leakage --corner ff --at temp=-40,0,27,55,85 \
	  -j $(CURVES_JOBS) --out $(BUILD)/curves/standby
	signoff sim signoff/zapsram8.toml hold_margin --corner sf --samples 0 --out $(BUILD)/curves/hold
	signoff sim signoff/zapsram8.toml read_access --corner tt --out $(BUILD)/curves/read
	$(PYTHON) doc/plots.py $(BUILD)/curves doc

clean:
	rm -rf $(BUILD)
