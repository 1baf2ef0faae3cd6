# PUFLOC build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout test test-python test-rtl signoff signoff-run pending check loop logic flow crossings clean

all: cosim layout

# LOGIC FOR D_COSIM
# ngspice takes options before "--" as its own. vlnggen exits with 0 even when
# the build fails, so the rule looks for the library.
cosim:
	rm -rf build/cosim/work && mkdir -p build/cosim/work
	cd build/cosim/work && ngspice -- vlnggen --top-module pufloc_cosim $(abspath $(wildcard rtl/*.sv)) > vlnggen.log 2>&1 \
	  && test -f .so || { tail -30 vlnggen.log; echo "cosim: no library built"; false; }
	cp build/cosim/work/_obj_dir/inputs.h build/cosim/work/_obj_dir/outputs.h build/cosim/
	mv -f build/cosim/work/.so build/cosim/pufloc_cosim.so

# DRAWN TDC CORE
layout:
	$(PYTHON) layout/tdc_core.py build/gds/tdc_core.gds

# OWN TESTS
test: test-python test-rtl

test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Each bench prints PASS or FAIL; one that prints neither or hangs fails too.
test-rtl:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module pufloc_cosim rtl/*.sv
	@status=0; for bench in tests/rtl/tb_*.sv; do \
	  name=$$(basename $$bench .sv); \
	  if iverilog -g2012 -s $$name -o build/rtl/$$name.vvp rtl/*.sv $$bench \
	     && timeout 300 vvp -n build/rtl/$$name.vvp > build/rtl/$$name.log 2>&1 \
	     && grep -q '^PASS' build/rtl/$$name.log && ! grep -q 'FAIL' build/rtl/$$name.log; then \
	    echo "$$name: PASS"; \
	  else \
	    echo "$$name: FAIL"; tail -20 build/rtl/$$name.log; status=1; \
	  fi; \
	done; exit $$status

# SIGN-OFF
# The drawn core's own configuration takes one core beside the whole design's sign-off, whose
# last runs leave cores idle, and its log is printed after that sign-off ends.
MAIN_CONFIG := signoff/pufloc.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: cosim layout
	@$(MAKE) --no-print-directory signoff-run

signoff-run:
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  signoff run $$config -j 1 > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; \
	signoff run $(MAIN_CONFIG) -j $$(nproc) || status=1; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat $${entry#*:}; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

# The own tests take a few minutes of one core, so they run beside the sign-off and their log
# is printed once it ends.
check: cosim layout
	@mkdir -p build/logs; \
	$(MAKE) --no-print-directory test > build/logs/test.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff-run || status=1; \
	wait $$tests || { status=1; echo "own tests: FAIL"; }; \
	cat build/logs/test.log; $(MAKE) --no-print-directory pending; exit $$status

# LOOP AT TYPICAL
loop: cosim layout
	signoff sim signoff/pufloc.toml loop --corner tt

# LOGIC AROUND THE MODEL
logic:
	signoff sim signoff/pufloc.toml logic

# LOGIC THROUGH OPENROAD
flow:
	flow/run_flow.sh

# CROSSINGS
# Each block's shortest bench once at the crossings of the ranges that the sign-off corners leave
# out, two runs at a time: slow and cold, fast and hot at low supply, and passives against
# transistors. A point is NAME:CORNER:SETTINGS, with + between settings. The rat bench runs with
# the kit's own spread only, because its whole-spread rows would add to the corner's res setting.
# A missed row is printed, not fatal, so that every result gets recorded.
CROSSING_POINTS := slow_cold:ss:temp=-40 fast_hot_low:ff:temp=125+vdd=1.71 \
                   passives_low:ss_rc_low:temp=125 passives_high:ff_rc_high:temp=-40
CROSSING_BENCHES := dco div rat hop tdc

crossings: cosim layout
	@for bench in $(CROSSING_BENCHES); do for point in $(CROSSING_POINTS); do \
	  echo "$$point" | tr ':+' '  ' | xargs echo $$bench; done; done \
	| xargs -P 2 -L 1 sh -c 'bench=$$0 name=$$1 corner=$$2; shift 2; \
	  at=$$(for setting in "$$@"; do printf -- "--at %s " $$setting; done); \
	  if [ $$bench = rat ]; then at="$$at --at rspread=0"; fi; \
	  rm -rf build/crossings/$$name/$$bench && mkdir -p build/crossings/$$name && \
	  signoff sim benches/crossings.toml $$bench --corner $$corner $$at --samples 0 -j 1 \
	    --out build/crossings/$$name/$$bench > build/crossings/$$name/$$bench.log 2>&1; \
	  echo "$$name $$bench: exit $$?"; grep -h "^row" build/crossings/$$name/$$bench.log | sed "s/^/  /"'

clean:
	rm -rf build spec
