# =============================================================================
# Makefile  --  argbiasdac netlists, tests and sign-off
# =============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
PYTHON_EXE ?= python3
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlists cosim model layout plots main signoff linearity-full linearity-draws records-model clean

all: netlists cosim model layout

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
# Verilog-A model for ngspice
# -----------------------------------------------------------------------------

model: build/model/argbiasdac_model.osdi

build/model/argbiasdac_model.osdi: model/argbiasdac_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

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
	signoff run signoff/dac_array.toml

# Sign-off holds each code for the settling time of the code-step bench; this
# sweep holds every code 10 us over the same 20 samples at every corner.
JOBS ?= 4

linearity-full: all
	signoff sim signoff/argbiasdac.toml linearity --at window_us=10 -j $(JOBS) \
	    --out build/runs/linearity-full

# Linearity on mismatch draws that CI does not use, at the two extreme
# corners; each run folder's log says whether its transient finished.
DRAW_SEEDS   ?= 3 5
DRAW_CORNERS := slow fast

linearity-draws: all
	@mkdir -p build/runs
	for seed in $(DRAW_SEEDS); do for corner in $(DRAW_CORNERS); do \
	    signoff sim signoff/argbiasdac.toml linearity --corner $$corner \
	        --samples 20 --seed $$seed -j $(JOBS) \
	        --out build/runs/draw_$${seed}_$$corner \
	        > build/runs/draw_$${seed}_$$corner.log 2>&1; \
	    tail -n 5 build/runs/draw_$${seed}_$$corner.log; done; done

clean:
	rm -rf build spec

# -----------------------------------------------------------------------------
# Test sequencer through the kit's OpenROAD flow
# -----------------------------------------------------------------------------
# The flow writes only under build/flow and prints its route violations and
# the slack at each corner.

.PHONY: flow
flow:
	tclsh flow/flow.tcl

# -----------------------------------------------------------------------------
# Measurement tests
# -----------------------------------------------------------------------------

.PHONY: test
test:
	tclsh tests/all.tcl

# -----------------------------------------------------------------------------
# Crossing corners, outside CI
# -----------------------------------------------------------------------------
# Each block's shortest testbench at the corners where process, supply,
# temperature and passives cross. Slow and cold is the slow corner, which CI
# already runs. A run that misses a row still leaves its table, so its exit
# status is ignored here, and meas/crossings.tcl fails on a row with no
# figure. More benches go into CROSSING_BENCHES.

CROSSING_CONFIG  := crossings/crossings.toml
CROSSING_CORNERS := fast_1v08 slow_bcs fast_wcs
CROSSING_BENCHES := ref ref_startup startup stability swing supply linearity iq testmode codestep headroom wake
CROSSING_TABLES  := $(CROSSING_CORNERS:%=build/crossings/%/spec/table.md)

.PHONY: crossings
crossings: build/crossings/table.md

build/crossings/table.md: $(CROSSING_TABLES) meas/crossings.tcl
	tclsh meas/crossings.tcl $(CROSSING_TABLES) > $@.new; status=$$?; \
	    cat $@.new; test $$status -eq 0 && mv $@.new $@

CROSSING_INPUTS  := $(NETLISTS) $(wildcard bench/* spice/* signoff/*.toml) \
                    $(filter-out meas/crossings.tcl,$(wildcard meas/*.tcl)) $(CROSSING_CONFIG)

build/crossings/%/spec/table.md: $(CROSSING_INPUTS)
	@mkdir -p build/crossings
	-signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $* --samples 0 \
	    --out build/crossings/$* -j 2 > build/crossings/$*.log 2>&1
	@tail -n 3 build/crossings/$*.log

# -----------------------------------------------------------------------------
# Records outside CI
# -----------------------------------------------------------------------------
# Each record runs the benches of records/records.toml at the corners that it
# names and leaves its folder under build/records, with the log of signoff
# sim and the CPU time of all its runs. A record that misses a row still
# leaves its table, so the exit status of signoff sim is kept in the log
# rather than stopping make; a record without a table fails.

RECORD_CONFIG    := records/records.toml
RECORD_JOBS      ?= 3
RECORDS          := ref_drift testmode_open top_10mhz noise compliance transfer powerup wakeup \
                    pins_off clamp_leakage stack_pair offset_path
RECORD_CORNERS   := tt,slow,fast
PINS_OFF_CORNERS := tt,fast

# record NAME, CONFIG, then the benches and options of signoff sim; a list
# of corners goes in through a variable, since call splits at commas
define record
	@mkdir -p build/records
	@echo "signoff sim $(2) $(3) -j $(RECORD_JOBS) --out build/records/$(1)" | tee build/records/$(1).log
	@date -u "+started %Y-%m-%d %H:%M UTC" >> build/records/$(1).log
	@/usr/bin/time -f "cpu_s = %U user + %S system" -o build/records/$(1).time \
	    signoff sim $(2) $(3) -j $(RECORD_JOBS) --out build/records/$(1) \
	    >> build/records/$(1).log 2>&1; echo "exit status $$?" >> build/records/$(1).log
	@tail -n +2 build/records/$(1).log; cat build/records/$(1).time
	@test -s build/records/$(1)/spec/table.md
endef

.PHONY: records records-summary $(RECORDS:%=records-%) records-ref-drift records-testmode-open records-top-10mhz \
        records-pins-off records-clamp-leakage records-stack-pair records-offset-path

# The summary is made after every record, also under make -j.
records: records-model $(RECORDS:%=records-%)
	@$(MAKE) --no-print-directory records-summary

records-ref-drift: records-ref_drift
records-testmode-open: records-testmode_open
records-top-10mhz: records-top_10mhz
records-pins-off: records-pins_off
records-clamp-leakage: records-clamp_leakage
records-stack-pair: records-stack_pair
records-offset-path: records-offset_path

records-ref_drift: all
	$(call record,ref_drift,$(RECORD_CONFIG),ref_drift --corner $(RECORD_CORNERS))

records-testmode_open: all
	$(call record,testmode_open,$(RECORD_CONFIG),testmode_open --corner $(RECORD_CORNERS))

records-top_10mhz: all
	$(call record,top_10mhz,$(RECORD_CONFIG),top_10mhz --corner $(RECORD_CORNERS))

records-noise: all
	$(call record,noise,$(RECORD_CONFIG),noise --corner tt)

records-compliance: all
	$(call record,compliance,$(RECORD_CONFIG),compliance --corner $(RECORD_CORNERS))

# Two mirror source stacks of each kind on ideal sources, 80 samples a corner
records-stack_pair: all
	$(call record,stack_pair,$(RECORD_CONFIG),stack_pair --corner $(RECORD_CORNERS) --samples 80)

# Currents into SUM and branch A at code 0, no mismatch
records-offset_path: all
	$(call record,offset_path,$(RECORD_CONFIG),offset_path --corner $(RECORD_CORNERS) --samples 0)

# Curves of the datasheet from the CI configuration's own benches at tt: the
# linearity sweep on two mismatch samples, and the power-up and the wake-up
# on EN of codes 1 and 127 with no mismatch.
records-transfer: all
	$(call record,transfer,signoff/argbiasdac.toml,linearity --corner tt --samples 2)

records-powerup: all
	$(call record,powerup,signoff/argbiasdac.toml,startup --corner tt --samples 0)

records-wakeup: all
	$(call record,wakeup,signoff/argbiasdac.toml,wake --corner tt --samples 0)

# The absolute ratings: every output pin and PAD held above a supply at 0 V.
records-pins_off: all
	$(call record,pins_off,$(RECORD_CONFIG),pins_off --corner $(PINS_OFF_CORNERS))

records-clamp_leakage: all
	$(call record,clamp_leakage,$(RECORD_CONFIG),clamp_leakage --corner $(PINS_OFF_CORNERS))

# Every record's command, CPU time, table and values at each run in one file
records-summary:
	@for name in $(RECORDS); do \
	    echo "## $$name"; echo; \
	    grep -h '^signoff\|^started\|^exit' build/records/$$name.log; cat build/records/$$name.time; echo; \
	    if test -s build/records/$$name/spec/table.md; then cat build/records/$$name/spec/table.md; \
	    else echo "no table"; fi; echo; \
	    echo '```'; cat build/records/$$name/spec/values.csv; echo '```'; echo; \
	done > build/records/summary.md
	@echo "build/records/summary.md"

# -----------------------------------------------------------------------------
# Curves of the datasheet
# -----------------------------------------------------------------------------
# make plots RUN=build/records draws the curves from that folder's runs as
# well as the array's picture. Each data file is the first that matches
# under RUN, and a curve whose data is missing stops the target.

CURVES := doc/transfer.png doc/compliance.png doc/powerup.png doc/drift.png doc/wakeup.png

ifneq ($(RUN),)
plots: curves
endif

define find_data
$$(find $(RUN) -path '$(1)' | sort | head -n 1)
endef

.PHONY: curves
curves: doc/plots.gp
	@command -v gnuplot > /dev/null || { echo "gnuplot is missing (Debian package gnuplot-nox)"; exit 1; }
	@codes="$(call find_data,*/spec/linearity/tt_sample_1/codes.txt)"; \
	startup="$(call find_data,*/spec/startup/tt/startup_1.txt)"; \
	compliance="$(call find_data,*/spec/compliance/tt/compliance.txt)"; \
	drift="$(call find_data,*/spec/ref_drift/tt/drift.txt)"; \
	wake="$(call find_data,*/spec/wake/tt/wake_1.txt)"; \
	for file in "$$codes" "$$startup" "$$compliance" "$$drift" "$$wake"; do \
	    test -s "$$file" || { echo "a data file is missing under $(RUN)"; exit 1; }; done; \
	echo "transfer   $$codes"; echo "power-up   $$startup"; \
	echo "compliance $$compliance"; echo "drift      $$drift"; echo "wake-up    $$wake"; \
	gnuplot -e "codes='$$codes'; startup='$$startup'; compliance='$$compliance'; drift='$$drift'; wake='$$wake'" doc/plots.gp

# -----------------------------------------------------------------------------
# Model records, outside CI
# -----------------------------------------------------------------------------
# The model bench runs at every process corner and temperature, and the model
# with each run's own parameters then gives every code on every branch. A
# run that fails still leaves the others, so its exit status is ignored here
# and meas/model_records.tcl lists it in the summary and fails.

MODEL_CORNERS := tt slow fast
MODEL_TEMPS   := -20 27 85

records-model: all
	@mkdir -p build/records
	for corner in $(MODEL_CORNERS); do for temp in $(MODEL_TEMPS); do \
	    echo $$corner $$temp; done; done | \
	    xargs -P $(RECORD_JOBS) -n 2 sh -c 'signoff sim signoff/argbiasdac.toml model \
	        --corner $$0 --at temp=$$1 --out build/records/model-$$0-$$1 \
	        > build/records/model-$$0-$$1.log 2>&1; tail -n 3 build/records/model-$$0-$$1.log'
	tclsh meas/model_records.tcl build/records
