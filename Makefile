# Sublume build and checks

SHELL := /bin/bash
CONFIG := signoff/sublume.toml

.PHONY: all stimuli cosim channel test unit clean

all: stimuli cosim

stimuli: build/stimuli/prbs7_1g25.spice

build/stimuli/prbs7_1g25.spice: scripts/stimuli.tcl scripts/eye.tcl
	tclsh scripts/stimuli.tcl build/stimuli

cosim:
	tclsh scripts/build_cosim.tcl

# whole channel at typical
channel: all
	signoff sim $(CONFIG) prbs --corner tt

# measurement tests, then signoff on every configuration
test: all
	tclsh scripts/check.tcl

unit:
	tclsh tests/all.tcl

clean:
	rm -rf build
