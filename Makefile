CONFIG := signoff/lizbrow.toml
TYPICAL := tt_027C_1v80
SLOW := ss_000C_1v71
FAST := ff_070C_1v89
MAIN_BENCHES := trim untrimmed current startup psrr delay ripple ramp tempco function stop
CORNER ?= $(TYPICAL)

.PHONY: all test unit signoff bench review

# main benches at typical, then one table of their rows
all:
	@set -e; for bench in $(MAIN_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(TYPICAL); \
	done
	@echo; echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(MAIN_BENCHES); do tail -n +3 build/signoff/lizbrow.sim.$$bench/spec/table.md; done

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config; \
	done

# one bench at one corner: make bench BENCH=delay CORNER=ss_000C_1v71
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
