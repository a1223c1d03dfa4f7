# =============================================================================
# Makefile  --  argbiasdac netlists, tests and sign-off
# =============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
PYTHON_EXE ?= python3
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlists cosim layout plots main signoff clean

all: netlists cosim layout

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
# Drawn unit array, and its picture
# -----------------------------------------------------------------------------

layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

plots: doc/dac_array_layout.png

doc/dac_array_layout.png: layout/dac_array_plot.py build/layout/dac_array.gds
	$(PYTHON_EXE) $< build/layout/dac_array.gds $@

# -----------------------------------------------------------------------------
# Whole circuit at the typical corner, and the full sign-off
# -----------------------------------------------------------------------------

main: all
	signoff sim signoff/argbiasdac.toml top --corner tt

signoff: all
	signoff run signoff/argbiasdac.toml

clean:
	rm -rf build spec

# -----------------------------------------------------------------------------
# Measurement tests
# -----------------------------------------------------------------------------

.PHONY: test
test:
	tclsh tests/all.tcl
