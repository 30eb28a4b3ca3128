# LACET flow

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
TCLSH ?= tclsh

.PHONY: all deps kit lmsolve sweeps devices views reports test check signoff-kit signoff-devices

all: deps kit devices

deps:
	@bash tools/deps.sh

kit: deps lmsolve
	$(TCLSH) bin/lacet build kit

# Build the step solver extension
lmsolve: deps
	$(MAKE) --no-print-directory -C src/lmsolve

sweeps: deps
	$(TCLSH) bin/lacet build sweeps

# Fit each device in a process of its own
JOBS ?= $(shell nproc)
devices: sweeps lmsolve
	names=$$($(TCLSH) bin/lacet devices) && test -n "$$names" && \
	$(MAKE) --no-print-directory -j$(JOBS) $$(printf 'build/fits/%s.params ' $$names)

build/fits/%.params: build/sweeps/%.tsv lib/lacet/acm.tcl lib/lacet/fit.tcl lib/lacet/lm.tcl build/lmsolve/liblmsolve.so
	$(TCLSH) bin/lacet fit $*

# Copy the built library into the committed sample
views: kit
	cp build/lib/kit/tt.lib views/kit_tt.lib

reports: kit devices
	$(TCLSH) bin/lacet report kit
	$(TCLSH) bin/lacet report budget
	$(TCLSH) bin/lacet report devices

test: deps lmsolve
	mkdir -p build
	$(TCLSH) tests/all.tcl | tee build/tests.txt

signoff-kit: kit
	mkdir -p build
	signoff run signoff/lacet_kit.toml | tee build/signoff-kit.txt
	tail -n 1 build/signoff-kit.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

signoff-devices: devices
	mkdir -p build
	signoff run signoff/lacet_devices.toml | tee build/signoff-devices.txt
	tail -n 1 build/signoff-devices.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

check: test signoff-kit signoff-devices
