#!/usr/bin/env tclsh
# Sequencer reset test

source [file join [file dirname [info script]] icarus_bench.tcl]
run_icarus_bench seq_reset tb/sublume_seq_reset_tb.sv {unknown_outputs}
