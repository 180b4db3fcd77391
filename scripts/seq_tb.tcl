#!/usr/bin/env tclsh
# Sequencer testbench

source [file join [file dirname [info script]] icarus_bench.tcl]
run_icarus_bench seq_tb tb/sublume_seq_tb.sv {failures checks} rtl/sublume_model.sv
