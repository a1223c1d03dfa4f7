# =============================================================================
# Makefile  --  argbiasdac netlists, tests and sign-off
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlists cosim main signoff linearity-full clean

all: netlists cosim

# -----------------------------------------------------------------------------
# Netlists from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its .ends.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.ends' $@ || { cat $(@D)/$*.log; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Sequencer for ngspice's d_cosim
# -----------------------------------------------------------------------------

cosim: build/cosim/test_sequencer.vvp

# ngspice lowers the case of sim_args paths, so this path stays in lower case.
build/cosim/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# -----------------------------------------------------------------------------
# Whole circuit at the typical corner, and the full sign-off
# -----------------------------------------------------------------------------

main: all
	signoff sim signoff/argbiasdac.toml top --corner tt

signoff: all
	signoff run signoff/argbiasdac.toml

# Sign-off holds each code for the settling time of the code-step bench; this
# sweep holds every code 10 us over the same 20 samples at every corner.
JOBS ?= 4

linearity-full: all
	signoff sim signoff/argbiasdac.toml linearity --at window_us=10 -j $(JOBS) \
	    --out build/runs/linearity-full

clean:
	rm -rf build spec

# -----------------------------------------------------------------------------
# Measurement tests
# -----------------------------------------------------------------------------

.PHONY: test
test:
	tclsh tests/all.tcl
