# inabsorb build and checks
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout macro macro-pex pex model layout-png chain logic flow logic-gds logic-gates test unit signoff sweep record-model record-driver-load record-mismatch record-drift record-range record-calibration-card record-replica record-cost record-views record-clock record-p1db record-im3 record-im3-trace record-track record-track-tone datasheet-plots clean

all: rtl

# Icarus build of the calibration logic, loaded by d_cosim in every whole-circuit run,
# and a build that tracks every 8 cycles in place of 1024, for transistor runs of
# tracking that a deck selects by naming it in place of sar_cal.vvp
rtl: build/rtl/sar_cal.vvp build/rtl/sar_cal_interval8.vvp

build/rtl/sar_cal.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_cal_cosim -o $@ rtl/sar_cal.sv rtl/sar_cal_cosim.sv

build/rtl/sar_cal_interval%.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_cal_cosim -P sar_cal_cosim.UPDATE_INTERVAL=$* -o $@ rtl/sar_cal.sv rtl/sar_cal_cosim.sv

# the drawn core, from the kit's device generators
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Every drawn block: layout/BLOCK.tcl writes build/layout/BLOCK.gds and its LEF.
# Magic leaves EXTBlock out of its IHP output, so the blocks with rppd resistors
# get it added by layout/extblock.py, and the blocks with rhigh resistors nSD as
# well, which Magic leaves out of rhigh.
# The mixer is drawn and judged on its own, outside the macro.
MACRO_BLOCKS := core input_network gain_stage bias_dac gm_sensor strongarm logic_io
BLOCKS := $(MACRO_BLOCKS) mixer
RESISTOR_BLOCKS := input_network gain_stage bias_dac gm_sensor mixer
RHIGH_BLOCKS := mixer
DRAWN := $(foreach b,$(BLOCKS),$(if $(wildcard layout/$(b).tcl),$(b)))
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.lef build/pex/magic/$*.spice build/pex/$*.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	test -s $@
	test -s build/layout/$*.lef
	$(if $(filter $*,$(RESISTOR_BLOCKS)),$(PYTHON_EXE) layout/extblock.py $@ $(if $(filter $*,$(RHIGH_BLOCKS)),rhigh,rppd))

# The IP macro: the drawn blocks and the routed logic from the flow in one GDS and LEF
# (the flow's rule is under logic-gds)
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_cal/base
macro: build/layout/macro.gds

# the macro's post-layout netlist and its analog part, which the macro's function deck runs
macro-pex: build/pex/macro.spice

build/layout/macro.gds: layout/macro.tcl layout/draw.tcl $(MACRO_BLOCKS:%=build/layout/%.gds) $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def
	mkdir -p build/layout
	rm -f $@ build/layout/macro.lef build/pex/magic/macro.spice build/pex/macro.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/macro.tcl < /dev/null
	test -s $@
	test -s build/layout/macro.lef

# Post-layout netlist of every drawn block, one device per drawn instance:
# the GDS, Magic's netlist (signoff extract) and the written netlist in order.
# signoff extract writes no netlist for a layout that fails its match, so a
# layout fault that breaks LVS stops here. Redrawing a block removes both of its
# netlists first, so no netlist of an older GDS is ever simulated.
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds circuits/%.sp layout/pex.tcl signoff/%.toml
	mkdir -p build/pex/magic
	rm -f $@ build/pex/magic/$*.spice
	$(SIGNOFF) extract -D pex= signoff/$*.toml $* --to build/pex/magic --out build/pex/log/$*
	tclsh layout/pex.tcl $*

# Verilog-A model of the amplifier, loaded by every simulation through [spice] osdi
model: build/model/inabsorb.osdi

build/model/inabsorb.osdi: model/inabsorb.va
	mkdir -p build/model
	openvaf model/inabsorb.va -o $@

PYTHON_EXE ?= python3
# the core, one sheet of the six blocks around it and the macro, from the built GDS
SHEET_BLOCKS := input_network gain_stage bias_dac gm_sensor strongarm logic_io
layout-png: layout build/layout/macro.gds
	$(PYTHON_EXE) doc/plot_layout.py build/layout/core.gds doc/core-layout.png
	$(PYTHON_EXE) doc/plot_layout.py $(SHEET_BLOCKS:%=build/layout/%.gds) doc/blocks-layout.png 1400
	$(PYTHON_EXE) doc/plot_layout.py build/layout/macro.gds doc/macro-layout.png 600

# the datasheet's curves, from the run folders of the last signoff run (needs matplotlib)
PLOT_PYTHON ?= python3
SPEC_RUNS ?= build/signoff/inabsorb/spec
datasheet-plots:
	$(PLOT_PYTHON) doc/plot_datasheet.py $(SPEC_RUNS) doc/datasheet

# Whole-circuit benches simulate the drawn core and load the model and the logic.
# signoff also loads the model into the logic and flow runs, and stops them when
# it is missing.
CIRCUIT_BUILDS := rtl pex model macro-pex logic-gates

# whole circuit at tt: DONE, CODE and the gain of an 8 GHz tone
chain: $(CIRCUIT_BUILDS)
	$(SIGNOFF) sim signoff/inabsorb.toml chain --corner tt

# the calibration logic's testbench and reset test in Icarus, and its OpenROAD flow to GDS
logic: model
	$(SIGNOFF) sim signoff/inabsorb.toml logic --corner tt

flow: model logic-gds
	$(SIGNOFF) sim signoff/inabsorb.toml flow --corner tt

# The logic's GDS and netlist from the stock flow into build/flow, for the macro.
# The flow's script empties build/flow first, so a failed run leaves neither file.
FLOW_SOURCES := rtl/sar_cal.sv $(filter-out flow/gates.tcl,$(wildcard flow/*))
logic-gds: $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.def &: $(FLOW_SOURCES)
	tclsh flow/flow.tcl
	test -s $(FLOW_RESULTS)/6_final.gds
	test -s $(FLOW_RESULTS)/6_final.v
	test -s $(FLOW_RESULTS)/6_final.def

# The gate-level subcircuit of the built netlist. circuits/sar_cal_gates.sp is a
# committed copy, which must equal this one.
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
logic-gates: build/macro/sar_cal_gates.sp

build/macro/sar_cal_gates.sp: $(FLOW_RESULTS)/6_final.v flow/gates.tcl $(KIT_CELLS)/spice/sg13g2_stdcell.spice $(KIT_CELLS)/cdl/sg13g2_stdcell.cdl
	mkdir -p build/macro
	tclsh flow/gates.tcl $< $@

unit: rtl pex
	tclsh tests/all.tcl

# The whole circuit's configuration runs beside the blocks that plant no fault,
# each printed whole when it ends. A planted fault copies the project's build
# folder, so the configurations with faults run before, while nothing else
# writes there.
WHOLE := signoff/inabsorb.toml
WITH_FAULTS := $(shell grep -l '^\[\[fault\]\]' $(filter-out $(WHOLE),$(RUNS)))
BESIDE := $(filter-out $(WHOLE) $(WITH_FAULTS),$(RUNS))
signoff: $(CIRCUIT_BUILDS)
	@for config in $(WITH_FAULTS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@mkdir -p build/logs
	@$(SIGNOFF) run $(WHOLE) > build/logs/inabsorb.log 2>&1 & whole=$$!; \
	status=0; \
	for config in $(BESIDE); do \
		$(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	wait $$whole || status=1; \
	echo "== $(SIGNOFF) run $(WHOLE)"; \
	cat build/logs/inabsorb.log; \
	exit $$status

# The builds side by side with the unit tests, then the configurations
JOBS ?= $(shell nproc)
test:
	$(MAKE) -j $(JOBS) --output-sync=target unit $(CIRCUIT_BUILDS)
	$(MAKE) signoff

# records, not part of CI
CORNERS := tt ss_hot ss_hot_bcs ss_cold_hv ff_cold_wcs
# the device sweep runs on the kit's models alone and needs no build
sweep:
	tclsh records/device_sweep.tcl

# the search at ff_cold_wcs, the lowest current, with and without the driver's 5 pF per side
record-driver-load: $(CIRCUIT_BUILDS)
	$(SIGNOFF) sim signoff/inabsorb.toml chain --corner ff_cold_wcs --at cdriver=1f,5p

# 50 fixed-seed mismatch samples of the calibrated gain at tt
record-mismatch: $(CIRCUIT_BUILDS)
	$(SIGNOFF) sim signoff/inabsorb.toml sparam --corner tt --samples 50

# held-code gain over temperature and supply from both calibration points of every
# corner, the corners side by side because each takes about half an hour
DRIFT_RUNS := build/signoff/inabsorb.sim.drift/spec/drift
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))
record-drift: $(CIRCUIT_BUILDS)
	@$(SIGNOFF) sim -j 5 signoff/inabsorb.toml drift --corner $(CORNER_LIST) --samples 0 --at drift_sweep=1; status=$$?; \
	for corner in $(CORNERS); do \
		cat $(DRIFT_RUNS)/$${corner}_drift_sweep_1.0/command.log || exit 1; \
	done; \
	test $$status = 0

# calibrated code, gain and headroom at every corner and seed with IREF 10% low and high
RANGE_RUNS := build/record/range
RANGE_JOBS ?= $(shell nproc)
# A corner whose run fails still gets its line in the table, and the target fails after it.
record-range: $(CIRCUIT_BUILDS)
	@failed=0; \
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/inabsorb.toml sparam --corner $$corner --samples 10 --at iref=45u,55u -j $(RANGE_JOBS) --out $(RANGE_RUNS)/$$corner || failed=1; \
	done; \
	tclsh records/range_table.tcl $(RANGE_RUNS) && test $$failed = 0

# code and DONE of the calibration at every corner with CLK at both ends of its
# verified range, 20 and 26.7 MHz. A run that fails still gets its line in the
# table, and the target fails after it, as it does when a code moves with CLK.
CLOCK_RUNS := build/record/clock
CLOCK_PERIODS := 50n,37.5n
record-clock: $(CIRCUIT_BUILDS)
	@failed=0; \
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/inabsorb.toml power --corner $$corner --samples 0 --at tclk=$(CLOCK_PERIODS) --out $(CLOCK_RUNS)/$$corner || failed=1; \
	done; \
	tclsh records/clock_table.tcl $(CLOCK_RUNS) && test $$failed = 0

# codes of the sparam calibration transients on the plain card against the RF card, every corner and seed
CARD_RUNS := build/record/calibration-card
JOBS ?= $(shell nproc)
record-calibration-card: $(CIRCUIT_BUILDS)
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/inabsorb.toml sparam --corner $$corner --samples 10 --out $(CARD_RUNS)/$$corner || exit 1; \
		ls $(CARD_RUNS)/$$corner/spec/sparam | xargs -P $(JOBS) -I{} tclsh records/calibration_card.tcl $(CARD_RUNS)/$$corner {} || exit 1; \
	done

# R1 gm against current and the static search of the analog top at every corner,
# IREF and mismatch seed, on the core's post-layout netlist
REPLICA_RUNS := build/replica_sweep
REPLICA_JOBS ?= 6
record-replica: pex
	tclsh records/replica_sweep.tcl $(REPLICA_RUNS) --jobs $(REPLICA_JOBS)

# every printed figure of one signoff run of the whole circuit against the table of
# the run before the cuts of the design note "Cost of CI", and the CPU time of every
# run. The table comes from ci_record.tcl figures on that run's folders.
COST_RUNS := build/signoff/inabsorb
COST_TABLE := doc/notes/ci-cost-figures.txt
record-cost: $(CIRCUIT_BUILDS)
	@$(SIGNOFF) run signoff/inabsorb.toml; status=$$?; \
	tclsh records/ci_record.tcl cpu $(COST_RUNS) && \
	tclsh records/ci_record.tcl compare $(COST_TABLE) $(COST_RUNS) && test $$status = 0

# model records at every corner, side by side: gain and S11 from 0.1 to 30 GHz at
# every code, compression and two-tone intercept at 8 GHz, and gain against code. signoff sim
# exits non-zero while the pending row model_s11 misses, so a corner stops the
# target when its log lacks the record's last lines.
MODEL_RUNS := build/record/model
record-model: $(CIRCUIT_BUILDS)
	@mkdir -p $(MODEL_RUNS); \
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/inabsorb.toml model --corner $$corner --samples 0 -j 1 --at model_record=1 \
			--out $(MODEL_RUNS)/$$corner > $(MODEL_RUNS)/$$corner.log 2>&1 & \
	done; \
	wait; \
	for corner in $(CORNERS); do \
		cat $(MODEL_RUNS)/$$corner/spec/model/*/command.log || exit 1; \
		grep -q '^record_tone ' $(MODEL_RUNS)/$$corner/spec/model/*/command.log || exit 1; \
	done

# input 1 dB compression of the transistors at 8 GHz beside the model's, at tt and
# ss_hot, the code held at the calibrated one. A corner whose model misses the
# transistors by more than 1 dB, or whose bench stops before its figures, fails
# the target after both corners have run. signoff sim exits non-zero while the
# pending row model_s11 misses, so the figures themselves are checked instead.
P1DB_RUNS := build/record/p1db
P1DB_CORNERS := tt ss_hot
record-p1db: $(CIRCUIT_BUILDS)
	@failed=0; \
	for corner in $(P1DB_CORNERS); do \
		$(SIGNOFF) sim signoff/inabsorb.toml model --corner $$corner --samples 0 --at p1db_record=1 \
			--out $(P1DB_RUNS)/$$corner; \
		grep -h '^record_tone_transistors\|^p1db\|^tone_gain_small' $(P1DB_RUNS)/$$corner/spec/model/*/command.log \
			| sed "s/^/$$corner: /" || failed=1; \
		awk '/^p1db_error_db = / { found = 1; if ($$3 > 1 || $$3 < -1) bad = 1 } END { exit !found || bad }' \
			$(P1DB_RUNS)/$$corner/spec/model/*/command.log || failed=1; \
	done; \
	test $$failed = 0

# the im3 cases on the transistor amplifier (post-layout netlist, code held at the
# calibrated code), one run folder for each input and case (im3_record=1
# absorptive, 2 conventional; im3_case=1 to 3) in one record a run: tt with
# phase n loaded (im3_phase=1), tt with phase p (2) and ss_hot with phase n,
# side by side on eight jobs. Each folder runs its case twice, as CI's bench
# does on the model. A folder without its figures fails the target.
IM3_RUNS := build/record/im3
IM3_SETS := tt:1:n:3 tt:2:p:3 ss_hot:1:n:2
record-im3: $(CIRCUIT_BUILDS)
	@failed=0; mkdir -p $(IM3_RUNS); \
	for run in $(IM3_SETS); do \
		set -- $$(echo $$run | tr : ' '); corner=$$1; phase=$$2; name=$$3; jobs=$$4; \
		$(SIGNOFF) sim signoff/inabsorb.toml im3 --corner $$corner --samples 0 -j $$jobs \
			--at im3_record=1,2 --at im3_case=1,2,3 --at im3_phase=$$phase --out $(IM3_RUNS)/$${corner}_$$name \
			> $(IM3_RUNS)/$${corner}_$$name.log 2>&1 & \
	done; wait; \
	for run in $(IM3_SETS); do \
		set -- $$(echo $$run | tr : ' '); corner=$$1; phase=$$2; name=$$3; jobs=$$4; \
		for log in $(IM3_RUNS)/$${corner}_$$name/spec/im3/*/command.log; do \
			grep -h '^transistors_' $$log | sed "s/^/$${corner}_$$name: /"; \
			grep -q '^transistors_case[123]_[a-z]*_dbc = ' $$log || failed=1; \
		done; \
		tclsh records/im3_table.tcl $(IM3_RUNS)/$${corner}_$$name || failed=1; \
	done; \
	test $$failed = 0

# which lines at the amplifier's pins make each im3 case's product on the
# transistors at tt, absorptive input. The record's first run of each case with
# the pins traced, one folder a case, then the held amplifier alone driven with
# the traced lines, one folder a case and run (im3_drive=1 every line, 2 the IF
# and product alone, 3 to 5 every line but one), and the table of their shares.
# Each step fails when a folder lacks its figures.
TRACE_RUNS := build/record/im3_trace
record-im3-trace: $(CIRCUIT_BUILDS)
	@mkdir -p $(TRACE_RUNS); \
	$(SIGNOFF) sim signoff/inabsorb.toml im3 --corner tt --samples 0 -j 3 \
		--at im3_trace=1 --at im3_case=1,2,3 --out $(TRACE_RUNS)/pins > $(TRACE_RUNS)/pins.log 2>&1; \
	for case in 1 2 3; do \
		grep -q "^trace_case$${case}_out_dbc = " $(TRACE_RUNS)/pins/spec/im3/*/command.log \
			|| { echo "case $$case: the record of the pins has no figures (see $(TRACE_RUNS)/pins.log)"; exit 1; }; \
	done; \
	IM3_TRACE_PINS=$(abspath $(TRACE_RUNS)/pins) $(SIGNOFF) sim signoff/inabsorb.toml im3 --corner tt --samples 0 -j 3 \
		--at im3_trace=2 --at im3_case=1,2,3 --at im3_drive=1,2,3,4,5 --out $(TRACE_RUNS)/drive > $(TRACE_RUNS)/drive.log 2>&1; \
	tclsh records/im3_trace.tcl $(TRACE_RUNS)

# tracking at every corner from the code found at the far end of temperature,
# 12 updates with the logic built at an 8-cycle interval
TRACK_RUNS := build/record/track
record-track: $(CIRCUIT_BUILDS)
	@mkdir -p build/record; \
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/inabsorb.toml track --corner $$corner --samples 0 -j 1 \
			--at track_record=1 --out $(TRACK_RUNS)/$$corner > $(TRACK_RUNS).$$corner.log 2>&1 & \
	done; \
	wait; \
	failed=0; \
	for corner in $(CORNERS); do \
		log=$$(ls $(TRACK_RUNS)/$$corner/spec/track/*/command.log); \
		grep -h '^track record:\|^far_code\|^final_\|^updates_to_reach' $$log | sed "s/^/$$corner: /"; \
		grep -q '^final_gain_db = ' $$log || failed=1; \
	done; \
	test $$failed = 0

# an 8 GHz tone across one tracking update at tt, on the RF card as in the chain,
# with the logic built at an 8-cycle interval
TONE_RUNS := build/record/track_tone
record-track-tone: $(CIRCUIT_BUILDS)
	@mkdir -p build/record; \
	$(SIGNOFF) sim signoff/inabsorb.toml track --corner tt --samples 0 -j 1 \
		--at track_tone=1 --out $(TONE_RUNS) > $(TONE_RUNS).log 2>&1; \
	log=$$(ls $(TONE_RUNS)/spec/track/*/command.log); \
	grep -h '^track tone:\|^tone_\|^vb_' $$log; \
	grep -q '^tone_step_db = ' $$log

# noise figure and supply power on the schematic view at every corner, the view
# that the specification names for both rows, beside the drawn figures of CI
VIEWS_RUNS := build/record/views
record-views: rtl model
	@for corner in $(CORNERS); do \
		for bench in noise power; do \
			$(SIGNOFF) sim signoff/inabsorb.toml $$bench --corner $$corner --samples 0 --schematic \
				--out $(VIEWS_RUNS)/$$bench/$$corner || exit 1; \
			grep -h '^nf_db\|^p_mw\|^source_share_pct' $(VIEWS_RUNS)/$$bench/$$corner/spec/$$bench/*/command.log \
				| sed "s/^/$$corner schematic: /" || exit 1; \
		done; \
	done

clean:
	rm -rf build
