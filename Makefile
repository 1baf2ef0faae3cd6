# PUFLOC build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim test test-python test-rtl signoff pending check loop clean

all: cosim

# LOGIC FOR D_COSIM
cosim:
	@echo "cosim: not built yet" && false

# OWN TESTS
test: test-python test-rtl

test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-rtl:
	@echo "test-rtl: no RTL tests yet" && false

# SIGN-OFF
signoff: cosim
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $$(nproc) || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

check: cosim test signoff pending

# LOOP AT TYPICAL
loop: cosim
	signoff sim signoff/pufloc.toml loop --corner tt

clean:
	rm -rf build spec
