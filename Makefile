# LACET flow

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
TCLSH ?= tclsh

.PHONY: all deps kit views reports test check signoff-kit

all: deps kit

deps:
	@bash tools/deps.sh

kit: deps
	$(TCLSH) bin/lacet build kit

# Copy the built library into the committed sample
views: kit
	cp build/lib/kit/tt.lib views/kit_tt.lib

reports: kit
	$(TCLSH) bin/lacet report kit
	$(TCLSH) bin/lacet report budget

test: deps
	mkdir -p build
	$(TCLSH) tests/all.tcl | tee build/tests.txt

signoff-kit: kit
	mkdir -p build
	signoff run signoff/lacet_kit.toml | tee build/signoff-kit.txt
	tail -n 1 build/signoff-kit.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

check: test signoff-kit
