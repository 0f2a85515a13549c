CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))
BENCHES := ac noise trim iip2 iip3 power cmloop function
CORNER ?= tt

.PHONY: all unit signoff test clean

# MAIN JOB
# every bench at one corner, one table; a missed row is reported, not fatal
all:
	@rm -f build/table.md
	@mkdir -p build
	@for bench in $(BENCHES); do \
		signoff sim signoff/codina.toml $$bench --corner $(CORNER) --samples 0 > build/$$bench.$(CORNER).txt 2>&1; \
		head -n 1 build/$$bench.$(CORNER).txt; \
		if [ -z "$$(ls build/table.md 2>/dev/null)" ]; then head -n 2 build/signoff/codina.sim.$$bench/spec/table.md > build/table.md; fi; \
		tail -n +3 build/signoff/codina.sim.$$bench/spec/table.md >> build/table.md; \
	done
	@echo
	@cat build/table.md

# TESTS
unit:
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
