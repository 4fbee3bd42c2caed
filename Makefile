CONFIG := signoff/lizbrow.toml
TYPICAL := tt_027C_1v80
SLOW := ss_000C_1v71
FAST := ff_070C_1v89
MAIN_BENCHES := trim untrimmed current startup psrr delay ripple ramp tempco function stop
CORNER ?= $(TYPICAL)

.PHONY: all test unit signoff bench review model

# main benches at typical, then one table of their rows
all: model
	@status=0; for bench in $(MAIN_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(TYPICAL) --samples 0 || status=1; \
	done; \
	echo; echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	for bench in $(MAIN_BENCHES); do tail -n +3 build/signoff/lizbrow.sim.$$bench/spec/table.md; done; \
	exit $$status

test: unit signoff

unit: model
	tclsh tests/all.tcl

# every ngspice run of signoff/lizbrow.toml loads the compiled model, so its benches need it
signoff: layout model
	@echo "signoff/pending:"; cat signoff/pending; echo
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config; \
	done

# one bench at one corner: make bench BENCH=delay CORNER=ss_000C_1v71
bench: model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Verilog-A model
model: build/model/lizbrow.osdi

build/model/lizbrow.osdi: model/lizbrow.va
	@mkdir -p build/model
	openvaf model/lizbrow.va -o $@

# design-review runs, one log each as build/review/FINDING.BENCH.CORNER.txt (make -j8 review)
REVIEW_RUNS := \
	R1.reference_block.$(TYPICAL) R1.reference_block.$(SLOW) R1.reference_block.$(FAST) \
	R2.comparator_block.$(TYPICAL) R2.comparator_block.$(SLOW) R2.comparator_block.$(FAST) \
	R3.delay.$(SLOW) \
	R4.divider_block.$(SLOW) R4.divider_block.$(FAST) \
	R5.ramp.$(TYPICAL) R5.stop.$(TYPICAL) \
	R6.reference_startup.$(SLOW) R6.startup.$(SLOW) R6.ramp.$(SLOW) \
	R7.trim.$(TYPICAL) R7.divider_block.$(TYPICAL) \
	R8.ratecheck.$(TYPICAL) R8.ratecheck.$(SLOW) \
	R9.delay_codes.$(TYPICAL) R9.delay_codes.$(SLOW) \
	R10.droop.$(TYPICAL) R10.droop.$(FAST) \
	R11.tempco.$(TYPICAL) R11.tempco.$(SLOW) R11.tempco.$(FAST) \
	R12.ramp_sweep.$(TYPICAL) R12.ramp_sweep.$(SLOW) R12.ramp_sweep.$(FAST) \
	R16.comparator_speed.$(TYPICAL) R16.comparator_speed.$(SLOW) R16.comparator_speed.$(FAST) \
	R19.droop_rate.$(TYPICAL) R19.droop_rate.$(SLOW) R19.droop_rate.$(FAST)

review: $(addprefix build/review/,$(addsuffix .txt,$(REVIEW_RUNS)))

# each run gets its own copy of the tree, since signoff sim reuses one folder a bench
build/review/%.txt: | layout model
	@mkdir -p build/review/work
	@set -e; run=$*; finding=$${run%%.*}; rest=$${run#*.}; bench=$${rest%%.*}; corner=$${rest#*.}; \
		copy=build/review/work/$*; rm -rf $$copy; mkdir -p $$copy; \
		cp -r bench circuit signoff $$copy/; mkdir -p $$copy/build; cp -r build/layout build/model $$copy/build/; \
		status=0; (cd $$copy && signoff sim $(CONFIG) $$bench --corner $$corner --samples 0) > $@.part || status=$$?; \
		echo "signoff sim exit status $$status" >> $@.part; mv $@.part $@; echo "$$finding $$bench $$corner: exit $$status"

# crossing corners, each run in its own copy of the tree, then one table (make -j2 crossings)
CROSS_CONFIG := crossings/lizbrow_crossings.toml
CROSS_CORNERS := ss_000C_1v71_rclow ss_070C_1v71_rclow ff_000C_1v71_rchigh ff_070C_1v71_rchigh \
	sf_000C_1v80 sf_027C_1v80 sf_070C_1v80 fs_000C_1v80 fs_027C_1v80 fs_070C_1v80
CROSS_BLOCKS := reference_block reference_startup comparator_block divider_block schmitt_block

# trim_tempco sets its own temperatures and rail, so one corner of each skew and res-cap pair covers the others
CROSS_TEMPCO_CORNERS := ss_000C_1v71_rclow ff_070C_1v71_rchigh sf_027C_1v80 fs_027C_1v80

# longest runs first, so that two at a time finish together
CROSS_RUNS := $(addprefix trim_tempco.,$(CROSS_TEMPCO_CORNERS)) $(addprefix powerup.,$(CROSS_CORNERS)) \
	$(foreach bench,$(CROSS_BLOCKS),$(addprefix $(bench).,$(CROSS_CORNERS)))

.PHONY: crossings

crossings: $(addprefix build/crossings/,$(addsuffix .txt,$(CROSS_RUNS)))
	tclsh crossings/collect.tcl build/crossings $(CROSS_CONFIG) build/crossings/table.md

build/crossings/%.txt:
	@mkdir -p build/crossings/work
	@set -e; run=$*; bench=$${run%%.*}; corner=$${run#*.}; \
		copy=build/crossings/work/$*; rm -rf $$copy; mkdir -p $$copy; \
		cp -r bench circuit crossings $$copy/; \
		status=0; (cd $$copy && signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0) > $@.part 2>&1 || status=$$?; \
		echo "signoff sim exit status $$status" >> $@.part; mv $@.part $@; echo "$$bench $$corner: exit $$status"

# drawn blocks, written to build/layout
LAYOUT_SCRIPTS := lizbrow_self_bias lizbrow_delta_vth lizbrow_comparator lizbrow_startup
LAYOUT_CELLS := lizbrow_self_bias lizbrow_delta_vth lizbrow_comparator lizbrow_startup
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plots

layout:
	@mkdir -p build/layout
	@set -e; for script in $(LAYOUT_SCRIPTS); do \
		$(MAGIC) layout/$$script.tcl > build/layout.$$script.log 2>&1 < /dev/null || { cat build/layout.$$script.log; exit 1; }; \
		echo "$$script: `grep "drc count" build/layout.$$script.log`"; \
		grep -q "drc count: 0" build/layout.$$script.log; \
	done; \
	for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds; done; \
	$(MAGIC) layout/abutment.tcl > build/layout.abutment.log 2>&1 < /dev/null; \
	grep "abutment drc count" build/layout.abutment.log; \
	grep -q "abutment drc count: 0" build/layout.abutment.log

# plots of the drawn blocks in doc/layout
layout-plots: layout
	@set -e; for cell in $(LAYOUT_CELLS); do \
		klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/layout/$$cell.png -r layout/plot.py; \
	done

# datasheet curves, each run in its own copy of the tree, then the tables and plots in doc/datasheet
# (make -j3 datasheet). A run named BENCH.CORNER.tTEMP sweeps the supply at that temperature.
DATASHEET_SUPPLIES := 1.5,1.62,1.71,1.8,1.89,1.98
DATASHEET_RUNS := \
	tempco.$(SLOW) tempco.$(TYPICAL) tempco.$(FAST) \
	delay_overdrive.$(SLOW) delay_overdrive.$(TYPICAL) \
	trim_transfer.$(TYPICAL) waves.$(TYPICAL) \
	$(foreach corner,$(TYPICAL) $(SLOW) $(FAST),$(foreach temp,0 27 70,current.$(corner).t$(temp)))

.PHONY: datasheet datasheet-tables datasheet-plots

datasheet: datasheet-tables
	$(MAKE) datasheet-plots

datasheet-tables: $(addprefix build/datasheet/,$(addsuffix .txt,$(DATASHEET_RUNS)))
	tclsh doc/datasheet/collect.tcl build/datasheet build/review doc/datasheet $(DATASHEET_SUPPLIES)

datasheet-plots:
	gnuplot -e "folder='doc/datasheet'" doc/datasheet/plots.gp

# a row missed at a datasheet condition still leaves its figures, so the exit status is only logged.
# collect.tcl fails on any figure missing from a log.
build/datasheet/%.txt: | layout model
	@mkdir -p build/datasheet/work
	@set -e; run=$*; bench=$${run%%.*}; rest=$${run#*.}; corner=$${rest%%.*}; at=""; \
		case $$rest in *.t*) at="--at temp=$${rest##*.t} --at vdd=$(DATASHEET_SUPPLIES)";; esac; \
		copy=build/datasheet/work/$*; rm -rf $$copy build/datasheet/$*; mkdir -p $$copy build/datasheet/$*; \
		cp -r bench circuit signoff $$copy/; mkdir -p $$copy/build; cp -r build/layout build/model $$copy/build/; \
		status=0; (cd $$copy && signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 $$at) > $@.part 2>&1 || status=$$?; \
		for table in $$copy/build/signoff/lizbrow.sim.$$bench/spec/$$bench/*/*.csv; do \
			if [ -f $$table ]; then cp $$table build/datasheet/$*/; fi; \
		done; \
		echo "signoff sim exit status $$status" >> $@.part; mv $@.part $@; echo "$$bench $$corner $$at: exit $$status"

# records on the model with a short stretch on the transistors, one copy of the tree a run, each
# collected into doc/records (make -j3 records)
RECORD_CORNERS := $(TYPICAL) $(SLOW) $(FAST)
record_runs = $(foreach corner,$(RECORD_CORNERS),build/records/record_$(1).$(corner).txt)
collect = tclsh bench/record_collect.tcl $(1) build/records doc/records $(RECORD_CORNERS)

.PHONY: records record-tempco record-ripple record-rate FORCE

# tempco first, since its runs are the longest
records: $(call record_runs,tempco) $(call record_runs,ripple) $(call record_runs,rate)
	@status=0; for record in tempco ripple rate; do $(call collect,$$record) || status=1; done; exit $$status

record-tempco: $(call record_runs,tempco)
	@$(call collect,tempco)

record-ripple: $(call record_runs,ripple)
	@$(call collect,ripple)

record-rate: $(call record_runs,rate)
	@$(call collect,rate)

# every record run is made again, and its tables are copied out beside its log
build/records/%.txt: FORCE | layout model
	@mkdir -p build/records/work
	@set -e; run=$*; bench=$${run%%.*}; corner=$${run#*.}; \
		copy=build/records/work/$*; rm -rf $$copy build/records/$* build/records/$*.time; mkdir -p $$copy/build build/records/$*; \
		cp -r bench circuit signoff $$copy/; cp -r build/layout build/model $$copy/build/; \
		status=0; (cd $$copy && /usr/bin/time -f "%e %U %S" -o $(CURDIR)/build/records/$*.time \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0) > $@.part 2>&1 || status=$$?; \
		cp $$copy/build/signoff/lizbrow.sim.$$bench/spec/$$bench/$$corner/*.csv build/records/$*/ 2>/dev/null || true; \
		echo "signoff sim exit status $$status" >> $@.part; mv $@.part $@; echo "$$bench $$corner: exit $$status"

FORCE:
