# LACET flow

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
TCLSH ?= tclsh

.PHONY: all deps kit lmsolve osdi sweeps offsweep devices capacitances swings datasheets splits terms timing views reports test check signoff-kit signoff-devices

all: deps kit views-kit devices offsweep capacitances datasheets osdi models acm

deps:
	@bash tools/deps.sh

kit: deps lmsolve
	$(TCLSH) bin/lacet build kit

# Build the step solver extension
lmsolve: deps
	$(MAKE) --no-print-directory -C src/lmsolve_acm

# Compile the Verilog-A device for ngspice, and again whenever the record
# beside it no longer matches the source or the device
osdi: deps
	@sha256sum --status -c build/osdi/acm.osdi.sha256 2>/dev/null || rm -f build/osdi/acm.osdi
	@$(MAKE) --no-print-directory build/osdi/acm.osdi

# The record holds the source's hash from before the compile and the device's.
# The device is moved into place last, so a stopped compile leaves no target.
build/osdi/acm.osdi: veriloga/acm.va
	mkdir -p $(dir $@)
	rm -f $@ $@.tmp $@.sha256
	source=$$(sha256sum $<) && openvaf $< -o $@.tmp && \
	test "$$(sha256sum $<)" = "$$source" && device=$$(sha256sum < $@.tmp) && \
	printf '%s\n%s  %s\n' "$$source" "$${device%% *}" $@ > $@.sha256 && mv $@.tmp $@

sweeps: deps
	$(TCLSH) bin/lacet build sweeps

# Run each device at its seeded biases off the swept curves, which no fit reads
offsweep: deps
	$(TCLSH) bin/lacet build offsweep

# Fit each device in a process of its own
JOBS ?= $(shell nproc)
devices: sweeps lmsolve
	names=$$($(TCLSH) bin/lacet devices) && test -n "$$names" && \
	$(MAKE) --no-print-directory -j$(JOBS) $$(printf 'build/fits/%s.params ' $$names)

build/fits/%.params: build/sweeps/%.tsv lib/lacet/device/acm.tcl lib/lacet/device/fit.tcl lib/lacet/device/lm.tcl build/lmsolve/liblmsolve.so
	$(TCLSH) bin/lacet fit $*

# Measure the kit devices' capacitances, then fit each device's in a process of its own
capacitances: devices swings
	$(TCLSH) bin/lacet build capacitances
	names=$$($(TCLSH) bin/lacet devices) && test -n "$$names" && \
	$(MAKE) --no-print-directory -j$(JOBS) $$(printf 'build/fits/%s.caps ' $$names)

build/fits/%.caps: build/sweeps/%.cap build/sweeps/%.swing build/fits/%.params lib/lacet/device/acm.tcl lib/lacet/device/capacitance.tcl lib/lacet/device/swing.tcl
	$(TCLSH) bin/lacet capacitance $*

# Measure the kit devices' charge swings of a switching gate, which the
# capacitance fits and the device fit report read
swings: deps
	$(TCLSH) bin/lacet build swings

# Characterise the kit cells again with the fitted ACM devices, at the kit's grids
.PHONY: acm
acm: kit models
	$(TCLSH) bin/lacet build acm

# Write the passing fitted sets as an ngspice model library for the OSDI device
.PHONY: models
models: devices capacitances offsweep osdi
	$(TCLSH) bin/lacet build models

# Draw one datasheet per flavour of the datasheet group
datasheets: capacitances offsweep
	flavours=$$($(TCLSH) bin/lacet flavours) && test -n "$$flavours" && \
	for flavour in $$flavours; do $(TCLSH) bin/lacet datasheet $$flavour; done

# Fit each device again for its V_S-split figure, which only the report needs
splits: sweeps lmsolve
	names=$$($(TCLSH) bin/lacet devices) && test -n "$$names" && \
	$(MAKE) --no-print-directory -j$(JOBS) $$(printf 'build/fits/%s.split ' $$names)

build/fits/%.split: build/sweeps/%.tsv lib/lacet/device/acm.tcl lib/lacet/device/fit.tcl lib/lacet/device/lm.tcl build/lmsolve/liblmsolve.so
	$(TCLSH) bin/lacet split $*

# Fit each device with and without each short-channel term, for the term
# table of the design review; it takes about half an hour on 8 cores
terms: sweeps offsweep lmsolve
	names=$$($(TCLSH) bin/lacet devices) && test -n "$$names" && \
	$(MAKE) --no-print-directory -j$(JOBS) $$(printf 'build/terms/%s.terms ' $$names)
	$(TCLSH) bin/lacet report terms

build/terms/%.terms: build/sweeps/%.tsv build/sweeps/%.off lib/lacet/device/acm.tcl lib/lacet/device/fit.tcl lib/lacet/device/terms.tcl lib/lacet/device/lm.tcl build/lmsolve/liblmsolve.so
	$(TCLSH) bin/lacet terms $*

# Copy the built library and the nfet_01v8 datasheet into the committed samples
views: kit datasheets models
	cp build/lib/kit/tt.lib views/kit_tt.lib
	mkdir -p views/datasheets
	cp build/datasheets/nfet_01v8.svg views/datasheets/nfet_01v8.svg
	cp build/models/sky130_acm_tt.spice views/sky130_acm_tt.spice

# Write the kit library's Verilog and SDF views, and print their proof in
# OpenSTA, Icarus and Yosys (signoff runs the same bench for its spec rows)
.PHONY: views-kit
views-kit: kit
	$(TCLSH) bin/lacet build views kit
	$(TCLSH) bin/lacet bench views kit

# Time the fits and the V_S-split fits afresh for the budget report, in a build
# folder of their own so that the fits of the last build stay as they are.
# TIMING_CORES names the cores for taskset (default: all of them).
TIMING_CORES ?= 0-$(shell expr $$(nproc) - 1)
TIMING_BUILD := build/timing
timing: sweeps lmsolve
	rm -rf $(TIMING_BUILD) && mkdir -p $(TIMING_BUILD)/sweeps $(TIMING_BUILD)/fits
	cp build/sweeps/*.tsv $(TIMING_BUILD)/sweeps/
	sha256sum build/fits/*.params > $(TIMING_BUILD)/before.sha256
	names=$$($(TCLSH) bin/lacet devices) && test -n "$$names" && \
	cores=$$(taskset -c $(TIMING_CORES) nproc) && \
	start=$$(date +%s.%N) && LACET_BUILD=$(abspath $(TIMING_BUILD)) taskset -c $(TIMING_CORES) \
		$(MAKE) --no-print-directory -j$$cores $$(printf '$(TIMING_BUILD)/fits/%s.params ' $$names) && \
	middle=$$(date +%s.%N) && LACET_BUILD=$(abspath $(TIMING_BUILD)) taskset -c $(TIMING_CORES) \
		$(MAKE) --no-print-directory -j$$cores $$(printf '$(TIMING_BUILD)/fits/%s.split ' $$names) && \
	end=$$(date +%s.%N) && \
	awk -v a=$$start -v b=$$middle -v c=$$end -v n=$$cores -v list='$(TIMING_CORES)' \
		'BEGIN { printf "fits %.1f\nsplits %.1f\ncores %d\nlist %s\n", b - a, c - b, n, list }' > $(TIMING_BUILD)/timing.txt
	sha256sum --quiet -c $(TIMING_BUILD)/before.sha256 || { echo "make timing changed build/fits" >&2; exit 1; }

$(TIMING_BUILD)/fits/%.params: $(TIMING_BUILD)/sweeps/%.tsv lib/lacet/device/acm.tcl lib/lacet/device/fit.tcl lib/lacet/device/lm.tcl build/lmsolve/liblmsolve.so
	$(TCLSH) bin/lacet fit $*

$(TIMING_BUILD)/fits/%.split: $(TIMING_BUILD)/sweeps/%.tsv lib/lacet/device/acm.tcl lib/lacet/device/fit.tcl lib/lacet/device/lm.tcl build/lmsolve/liblmsolve.so
	$(TCLSH) bin/lacet split $*

reports: kit capacitances offsweep swings splits timing signoff-kit
	$(TCLSH) bin/lacet report kit
	$(TCLSH) bin/lacet report budget
	$(TCLSH) bin/lacet report devices

test: deps lmsolve
	mkdir -p build
	$(TCLSH) tests/all.tcl | tee build/tests.txt

signoff-kit: kit views-kit
	mkdir -p build
	signoff run signoff/lacet_kit.toml | tee build/signoff-kit.txt
	tail -n 1 build/signoff-kit.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

signoff-devices: devices offsweep capacitances datasheets osdi models
	mkdir -p build
	signoff run signoff/lacet_devices.toml | tee build/signoff-devices.txt
	tail -n 1 build/signoff-devices.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Print what is not met yet, as CI does
check: test signoff-kit signoff-devices
	@echo "== signoff/pending"
	@cat signoff/pending
	$(TCLSH) bin/lacet pending signoff/pending
