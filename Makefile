# Sublume build and checks

SHELL := /bin/bash
CONFIG := signoff/sublume.toml

.PHONY: all layout extracted stimuli cosim channel test unit clean

VARIANTS := prbs_start_one prbs_settled prbs_codes0 prbs_codes15 rx_tran_fast
all: layout extracted stimuli cosim $(VARIANTS:%=build/benches/%.sp) build/benches/power_split_blocks.spice

STIMULI := build/stimuli/prbs7_1g25.spice build/stimuli/prbs7_idle.spice build/stimuli/detect_bursts.spice \
    build/stimuli/rx_word_1g25.spice build/stimuli/rx_word_2g5.spice
stimuli: $(STIMULI)

# output stage, drawn by Magic from the kit's device generators
layout: build/gds/sublume_output.gds

build/gds/sublume_output.gds: layout/sublume_output.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null

# output stage as extracted by Magic, its parallel fingers merged for simulation time
extracted: build/extracted/sublume_output_merged.spice

build/extracted/sublume_output_merged.spice: build/gds/sublume_output.gds scripts/merge_fingers.tcl
	signoff extract signoff/sublume_core.toml sublume_output
	tclsh scripts/merge_fingers.tcl build/extracted/sublume_output.spice $@

$(STIMULI) &: scripts/stimuli.tcl scripts/eye.tcl
	tclsh scripts/stimuli.tcl build/stimuli

cosim:
	tclsh scripts/build_cosim.tcl

# channel instances for the power split bench, each block on its own supplies
build/benches/power_split_blocks.spice: spice/sublume_top.spice scripts/power_split_blocks.tcl
	tclsh scripts/power_split_blocks.tcl $< $@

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

# Runs outside CI, one corner a bench; results are kept in Verification records
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
comma := ,
space := $(subst ,, )
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))

# Run a record's commands, keep their output in build/results/NAME.txt, and fail with them
record = mkdir -p build/results; set -o pipefail; { $(2); } 2>&1 | tee build/results/$(1).txt
BLOCKS := edges_channel bias_dc output_tran output_codes15 sense_dc dummy_loop_dc dummy_loop_ac \
    dummy_loop_startup rx_ac rx_tran decision_force ls_delay vccd_ok_trip por_trip seq_cosim
STARTS := startup_vccd_first startup_vccd_open

.PHONY: blocks bias-corners r2-start r2-settle r4-codes15 codes-corners crossings supply-order layout-png model-long
.PHONY: dac-records datasheet-plots prbs-samples idle-samples transitions-corners power-split

# Layout picture of the drawn output stage
PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/sublume_output.gds
LAYOUT_PNG := doc/layout.png
layout-png:
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

build/benches/prbs_start_one.sp: benches/prbs.sp
	mkdir -p build/benches
	sed -e '1s/.*/Sublume PRBS7 bench, 1.25 Gb\/s, pattern starting on a one/' \
	    -e 's/prbs7_1g25.spice/prbs7_1g25_one.spice/' $< > $@

build/benches/prbs_settled.sp: benches/prbs.sp
	mkdir -p build/benches
	sed -e '1s/.*/Sublume PRBS7 bench, 1.25 Gb\/s, after 1.2 us of settling/' \
	    -e 's/prbs7_1g25.spice/prbs7_1g25_settled.spice/' \
	    -e 's/^tran 10p 226n/tran 10p 1406n/' -e 's/^let start = 20n /let start = 1200n /' $< > $@

build/benches/prbs_codes0.sp: benches/prbs.sp
	mkdir -p build/benches
	sed -E -e '1s/.*/Sublume PRBS7 bench, 1.25 Gb\/s, codes 0 and 0/' \
	    -e 's/^R(bias|mod)([0-3]) .*$$/R\1\2 \1_code\2 0 1k/' $< > $@

build/benches/prbs_codes15.sp: benches/prbs.sp
	mkdir -p build/benches
	sed -E -e '1s/.*/Sublume PRBS7 bench, 1.25 Gb\/s, codes 15 and 15/' \
	    -e 's/^R(bias|mod)([0-3]) .*$$/R\1\2 vccd \1_code\2 1k/' $< > $@

build/benches/rx_tran_fast.sp: benches/blocks/rx_tran.sp
	mkdir -p build/benches
	sed -e '1s/.*/Receiver and decision stage, 2.5 Gb\/s pattern/' \
	    -e 's/rx_word_1g25.spice/rx_word_2g5.spice/' $< > $@

blocks: all
	$(call record,blocks,for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner; done; done)

bias-corners: all
	$(call record,bias_corners,for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) bias_dc --corner $$corner; done)

r2-start: all build/benches/prbs_start_one.sp
	$(call record,r2_start,signoff sim $(CONFIG) prbs prbs_start_one --corner ss_cold --at vcm=1.2)

r2-settle: all
	$(call record,r2_settle,signoff sim $(CONFIG) prbs_settled --corner ss_hot --at vcm=1.2)

# codes 0 and 0 and codes 15 and 15 at the slow and fast corners
codes-corners: all
	$(call record,codes_corners,for bench in prbs_codes0 prbs_codes15; do for corner in ss_cold ff_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --at vcm=1.2; done; done)

r4-codes15: all
	$(call record,r4_codes15,signoff sim $(CONFIG) output_codes15 --corner ss_cold)

# slow and cold at 3.6 V, fast and hot at 3.0 V
crossings: all
	$(call record,crossings,for bench in $(BLOCKS); do \
	    signoff sim $(CONFIG) $$bench --corner ss_cold --at vdd=3.6; \
	    signoff sim $(CONFIG) $$bench --corner ff_hot --at vdd=3.0; done)

# VCCD before VDDA, and VCCD left open
supply-order: all
	$(call record,supply_order,for bench in $(STARTS); do for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner; done; done)

# Model alone on PRBS15 at 1.25 and 2.5 Gb/s, with the parameters of a model bench run at tt
MODEL_TT := build/signoff/sublume.sim.model/spec/model/tt
model-long: all
	$(call record,model_tt,signoff sim $(CONFIG) model --corner tt)
	$(call record,model_long,tclsh scripts/model_long.tcl -params $(MODEL_TT)/model_params.svh \
	    -dir build/model_long -order 15)

# DAC transfer, codes 0 to 15, one corner a run
DAC_CORNERS := tt ss_cold ff_hot
dac-records: all
	$(call record,dac_sweep,for corner in $(DAC_CORNERS); do \
	    signoff sim $(CONFIG) dac_sweep --corner $$corner --out build/signoff/dac_sweep_$$corner || exit 1; done)
	$(call record,dac_records,tclsh scripts/dac_records.tcl build/results \
	    $(foreach corner,$(DAC_CORNERS),$(corner) build/signoff/dac_sweep_$(corner)/spec/dac_sweep/$(corner)/run.log))

# Datasheet curves from prbs run folders and the DAC records
PRBS_RUNS ?= build/signoff/sublume/spec/prbs
SQUELCH_RUNS ?= build/signoff/sublume/spec
DAC_RESULTS ?= build/results
datasheet-plots:
	@command -v gnuplot > /dev/null || { echo "datasheet-plots: gnuplot is not installed (Debian package gnuplot-nox)"; exit 1; }
	@echo "datasheet-plots: prbs runs in $(PRBS_RUNS), DAC records in $(DAC_RESULTS)"
	gnuplot -c doc/plots/eye.gp doc/eye.png $(PRBS_RUNS)/tt_vcm_1.2 $(PRBS_RUNS)/ss_hot_vcm_1.0 $(PRBS_RUNS)/ff_cold_vcm_1.4
	gnuplot -c doc/plots/power.gp $(PRBS_RUNS) doc/power.png
	gnuplot -c doc/plots/squelch.gp $(SQUELCH_RUNS)/idle/ss_hot_vcm_1.2 $(SQUELCH_RUNS)/transitions/ss_hot doc/squelch.png
	gnuplot -c doc/plots/dac.gp $(DAC_RESULTS) doc/dac_transfer.png doc/dac_linearity.png

# Characteristics table of the datasheet and the README's row table from a whole signoff run
SHEET_RUN ?= build/signoff/sublume
SHEET_RUN_NAME ?= the signoff run in $(SHEET_RUN)
.PHONY: datasheet-table
datasheet-table:
	tclsh scripts/datasheet_table.tcl $(SHEET_RUN) doc/datasheet.md README.md "$(SHEET_RUN_NAME)"

# Passives against the transistors: slow devices with low R and C at 3.0 V and 85 C, fast devices
# with high R and C at 3.6 V and 0 C
CROSS_CONFIG := build/crossings/sublume_crossings.toml
CROSS_CORNERS := ss_hot_lowrc ff_cold_highrc
.PHONY: crossings-passives
crossings-passives: all
	tclsh scripts/crossings_config.tcl $(CROSS_CONFIG)
	$(call record,crossings_passives,for corner in $(CROSS_CORNERS); do \
	    signoff sim $(CROSS_CONFIG) prbs --corner $$corner --at vcm=1.4 || exit 1; \
	    for bench in dctest imod sense_loop startup; do \
	        signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 || exit 1; done; done)

# Mismatch samples of prbs at the slow and hot and the fast and cold corners, and of idle at slow
# and hot
SAMPLES ?= 20
JOBS ?= 4
prbs-samples: all
	$(call record,prbs_samples,signoff sim $(CONFIG) prbs --corner ss_hot --at vcm=1.0 \
	        --samples $(SAMPLES) -j $(JOBS) --out build/signoff/prbs_samples_ss_hot && \
	    signoff sim $(CONFIG) prbs --corner ff_cold --at vcm=1.4 \
	        --samples $(SAMPLES) -j $(JOBS) --out build/signoff/prbs_samples_ff_cold)

idle-samples: all
	$(call record,idle_samples,signoff sim $(CONFIG) idle --corner $(CORNER_LIST) --at vcm=1.2 \
	        -j $(JOBS) --out build/signoff/idle_corners && \
	    signoff sim $(CONFIG) idle --corner ss_hot$(comma)ss_cold --at vcm=1.2 \
	        --samples $(SAMPLES) -j $(JOBS) --out build/signoff/idle_samples)

# Every DC test mode change at every corner, about 10 CPU minutes a run
transitions-corners: all
	$(call record,transitions_corners,signoff sim $(CONFIG) transitions --corner $(CORNER_LIST) \
	    -j $(JOBS) --out build/signoff/transitions_corners)

# Power of each block on the whole channel at tt, every block on its own VDDA source
power-split: all
	$(call record,power_split,signoff sim $(CONFIG) power_split --corner tt --at vcm=1.2 \
	    --out build/signoff/power_split)
