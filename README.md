# Sublume

Sublume is a push-pull VCSEL driver channel for a short-reach optical transmitter on SKY130. It is
built from g5v0d10v5 devices on a 3.3 V supply and runs at 1.25 Gb/s. A single-ended current
steering driver can force only one edge of the laser's junction capacitance. Sublume pushes
current into the laser on the rising edge and pulls it out on the falling edge, with a PMOS dummy
load taking the complementary current, so both edges are driven and the supply current stays
constant. A slow loop holds the dummy load's well so that its level follows the laser's at the
same current. A DC test mode, stepped by a small SystemVerilog sequencer, lets a production tester
screen the bias and modulation currents through a 1:20 sense pin without optics.

```
 IN_P/IN_N   +----------+         +------------+  push_d, push_db  +-------------+  OUT
 ---[100R]-->| receiver |---+---->|  decision  |------------------>|   output    |-----> laser --> VPN
             +----------+   |     |   stage    |  pull_d, pull_db  |   stage     |
                            |     +--^-----^---+------------------->+-------------+
                            v        |     | force, force_data,     ^ vb_bias, vb_mod, vcasp,
                  +----------+ detect|     | bias_only              |  vb_pull, vcasn, load_well
  SIGNAL_DETECT <-| signal   |-------+     |                        |
                  | detector |        +----+--------+               +--> sense replica --> SENSE
                  +----------+        | bias and    |---------------+--> dummy load loop
 BIAS_CODE, MOD_CODE,  --> level      | DACs        |
 FORCE, FORCE_DATA,        shifters   +-----^-------+
 BIAS_ONLY                 (hold)           IREF
 sequencer (VCCD logic): clk, rst_n, test_en, step --> force, force_data, bias_only, sense_valid
 vccd_ok, por (VDDA): hold every level shifter at its safe value until VCCD and VDDA are up
```

The zero level is a 1.83 mA bias current and a one adds 4.34 mA of modulation, for 6.17 mA. The
laser's cathode sits at -0.4 V (VPN).

## Results

Every channel figure below is from `signoff run signoff/sublume.toml` at commit 6315c78, run
outside CI on an 8-core machine over the five corners (tt at 3.3 V and 27 C, ss_cold and ss_hot at
3.0 V and 0 and 85 C, ff_cold and ff_hot at 3.6 V and 0 and 85 C) and both input common modes
(1.0 and 1.4 V). The output stage is simulated as extracted from its Magic layout (capacitance
only, with its parallel fingers merged by scripts/merge_fingers.tcl), and the other blocks as schematics, which signoff reports as "met on the schematic"
because they have no layout. The sequencer rows come from Icarus and the routed flow, and
model_rise from the timed model, characterised on the same netlists. The table is written by
`make datasheet-table` from the signoff run's report. Runs at the other corners and under
mismatch for the idle, transition and prbs rows are in the verification records.

<!-- rows: begin -->
<!-- written by scripts/datasheet_table.tcl from the signoff run at commit 6315c78; edit the script, not the table -->

| Row | Limit | Worst figure | Where | Verdict |
|---|---|---|---|---|
| rise_time | at most 300 | 124.13 ps | ss_hot vcm=1.0 | met |
| fall_time | at most 300 | 126.66 ps | ss_hot vcm=1.0 | met |
| edge_asymmetry | at most 20 | 15.183 % | ff_hot vcm=1.4 | met |
| eye_width | at least 0.6 | 0.8918 UI | ss_hot vcm=1.4 | met |
| function_typical | at most 0 | 0 bits | tt vcm=1.0 | met |
| function_corners | at most 0 | 0 bits | tt vcm=1.0 | met |
| power | at most 90 | 64.1925 mW | tt vcm=1.0 | met |
| sense_one | at least 293.075, at most 323.925 | 307.418 uA | ff_cold | met |
| sense_zero | at least 86.925, at most 96.075 | 91.1245 uA | ff_cold | met |
| imod_sigma | at most 0.1302 | 0.02386106 mA | ss_cold, sigma of 40 samples | met |
| sense_loop_margin | at least 60 | 79.748 deg | ff_cold | met |
| startup | at most 1000 | 392.849 ns | ss_cold | met |
| model_rise | at most 300 | 98.02 ps | tt | met |
| rise_typical | at most 300 | 96.77 ps | tt vcm=1.2 | met |
| sequencer_bench | at most 0 | 0 failures | tt | met |
| sequencer_checks | at least 1 | 58293 checks | tt | met |
| sequencer_reset | at most 0 | 0 outputs | tt | met |
| sequencer_setup | at least 0 | 13.9729 ns | tt | met |
| sequencer_hold | at least 0 | 0.0889 ns | tt | met |
| sequencer_route | at most 0 | 0 violations | tt | met |
| sense_one_mismatch (project) | at least 293.075, at most 323.925 | 313.7232 uA | ss_cold, 3sigma of 40 samples | met |
| sense_zero_mismatch (project) | at least 86.925, at most 96.075 | 94.94183 uA | ss_cold, 3sigma of 40 samples | met |
| overshoot (project) | at most 20 | 9.061 % | ss_cold vcm=1.4 | met |
| junction_floor (project) | at least 1.5 | 1.5836 mA | ff_cold vcm=1.0 | met |
| monotonic_edges (project) | at most 0 | 0 edges | tt vcm=1.0 | met |
| idle_junction_floor (project) | at least 1.5 | 1.6476 mA | ss_hot vcm=1.2 | met |
| idle_overshoot (project) | at most 20 | 10.312 % | ss_hot vcm=1.2 | met |
| idle_squelch_level (project) | at least -5, at most 5 | 0.241 % | ss_hot vcm=1.2 | met |
| idle_resume (project) | at most 0 | 0 bits | ss_hot vcm=1.2 | met |
| transition_floor (project) | at least 1.5 | 1.66273 mA | ss_hot | met |
| transition_peak (project) | at most 20 | 9.14003 % | ss_hot | met |
| vccd_first_overshoot (project) | at most 20 | -51.7723 % | ss_cold | met |
| vccd_first_settle (project) | at most 1000 | 968.656 ns | ss_hot | met |
| eye_width_2g5 | at least 0.52 | 0.2898 UI | ss_cold | not met (stretch) |
| rise_time_stretch | at most 230 | 124.13 ps | ss_hot vcm=1.0 | met (stretch) |
| fall_time_stretch | at most 230 | 126.66 ps | ss_hot vcm=1.0 | met (stretch) |

<!-- rows: end -->

On the schematic (commit 97bd5a6) the edges at tt, ss_cold and ss_hot were 28 to 35 ps faster on
the rise and about 20 ps faster on the fall. The extracted wiring adds about 0.32 pF to OUT, 80 fF of it to the standing
source's cascode node, beside the laser's 0.34 pF. The design notes (Output stage layout) give
both netlists side by side, and the fall tail at ff_cold that the pull snubber removed.

The drawn output stage also has its own configuration, `signoff/sublume_core.toml`, at tt,
ss_cold and ff_hot. Its run in the CI run at commit 9a8d577 ended SIGNOFF PASS: KLayout and
Magic DRC with no error, an LVS match, the planted layout fault caught, and core_edges (the
stage alone, fed by bench line drivers of kit devices) at 149.96, 149.73 and 150.51 ps against
300 ps. The dummy load
has since moved into its own well with 20 fingers of 22 x 0.8 um, and the pull snubber is gone.
The stage is now 177,280 um² (doc/layout.png, drawn by `make layout-png`). A run of this
configuration alone at commit 9e27bfb ended SIGNOFF PASS with core_edges at 157.17, 158.30 and
150.17 ps, and so did a run on the circuits of commit 8450ba7, with the same figures.

The Sublume datasheet (in doc) gives the pins, modes, DC test sequence and per-corner
characteristics for integration, with the main curves.

The planted faults (a swapped pair of push lines in the top level, a step edge detector that
reads the first synchroniser flop, and one push unit of the common-centroid row wired to the
dummy side) each turn their check from pass to fail in the same run. The open items, with their
reasons, are listed in `signoff/pending`.

The junction current through 1 us of idle input and through every DC test change with idle
inputs, both at ss_hot, is in doc/squelch.png (idle and transitions of the same signoff run,
drawn by doc/plots/squelch.gp).

The light and junction current at tt before and after the output stage's common-source nodes
were held are in doc/edges.png (prbs at tt, vcm 1.2, commits 215410f and f8839ec, schematic, drawn
by doc/plots/edges.gp).

A prbs run at ss_cold with vcm 1.4 on the extracted stage takes 90 s of CPU in ngspice on one
thread (its deck from the run at commit f7c8262, rerun alone), against the 2.5 CPU minutes of
design review R6, and Magic's extraction adds about 30 s once per run. The run of
`signoff/sublume.toml` took 10.3 minutes of wall time and 60 CPU minutes on 8 cores, faults
included, and the run of `signoff/sublume_core.toml` at commit 49cd662 took 2.4 minutes. The
whole of CI (`.ci/run` on a clean clone at commit 6cc4084, with the model bench and its fault)
took 15.4 minutes of wall time and 88 CPU minutes on 8 cores, against the 30 minutes of design
review R6. Since then imod reads its states after the power-on hold (1.9 us of simulation
instead of 1.0 us) and the two VCCD-first rows add five startup_vccd_first runs of about 2.4 CPU
minutes each, so these times grew. Merging the output stage's parallel fingers has since cut a
prbs run from 382 to 224 s of CPU (tt, vcm 1.2, its CI deck rerun alone at commit 4ecb0a4). The
whole of CI on a clean clone at commit 71cc7e2 (empty HOME) took 18.4 minutes of wall time and 91
CPU minutes on 8 cores, inside the 150 CPU minutes that a 2-core machine allows.

## Getting started

You need a machine with the SKY130 PDK under `PDK_ROOT`, ngspice 45 with its d_cosim Icarus shim,
Icarus Verilog, Magic, OpenROAD-flow-scripts in `FLOW_HOME`, tclsh with tcllib, and the `signoff`
command. `signoff` is the project's sign-off tool. It runs every bench at every corner and holds
each figure to the specification, and only its last line `SIGNOFF PASS` means signed off. While
rows are still open it ends with `SIGNOFF OPEN`, and the open rows are listed in
`signoff/pending`.

Run the whole channel at the typical corner and print its figures:

    make channel

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

    make test

Both commands build what they need first (`make all`: the output stage's GDS, the PRBS7 stimuli
and the sequencer image for ngspice's d_cosim). CI runs `.ci/run`, which installs the Debian packages it uses and then
runs `make test`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VCCD | supply | 1.62 to 1.98 V | logic supply, low side of the level shifters |
| VSS | supply | 0 V | ground |
| VPN | supply | -0.4 V | laser cathode and dummy-load return |
| IN_P, IN_N | input | 400 mVpp differential, common mode 1.0 to 1.4 V | data, from 50 ohm per side into the on-die 100 ohm termination |
| IREF | input | 100 uA into the pin | reference current |
| BIAS_CODE[3:0] | input | VCCD | bias current, 0.183 mA a step, nominal code 10 |
| MOD_CODE[3:0] | input | VCCD | modulation current, 0.434 mA a step, nominal code 10 |
| FORCE, FORCE_DATA, BIAS_ONLY | input | VCCD | DC test controls |
| OUT | output | 1.2 to 1.8 V with the specification's laser over the codes (1.8 V at codes 15 and 15) | laser anode |
| SENSE | output | held at 1.2 V by the tester | laser current divided by 20 |
| SIGNAL_DETECT | output | VCCD | high while the input carries data |

A laser whose anode sits higher at the nominal codes takes the dummy load loop out of its range at
VDDA 3.0 V, and the junction current then falls below threshold after each fall.

## Modes

| Mode | FORCE | FORCE_DATA | BIAS_ONLY | Laser current |
|---|---|---|---|---|
| normal | 0 | x | 0 | follows the data |
| bias only | 1 | 0 | 1 | IBIAS |
| forced one | 1 | 1 | 0 | IBIAS + IMOD |
| forced zero | 1 | 0 | 0 | IBIAS |
| squelch | 0 | x | 0 | IBIAS, while the input carries no data |

Bias only holds the gate lines at a zero with the modulation current running into the dummy
branch, as forced zero does. The signal detector (sublume_detect) squelches the channel to its
zero while the input swing stays below its deassert level, and SIGNAL_DETECT then reads low. The
datasheet gives its levels and times.

While VCCD is below about 1.2 V, vccd_ok holds every level shifter output at 0, so the codes read
0 and FORCE reads 0, and the bias block turns the modulation off on hold. The laser then stays
below threshold while VDDA ramps. A power-on hold on VDDA (sublume_por) does the same until VDDA
has passed 2.25 to 2.80 V and a further 0.35 to 0.57 us, so the supplies may come up in either
order. After each release the decision stage is held at a forced zero for 0.29 to 0.51 us while
the bias lines settle, and with idle inputs the signal detector then keeps the laser at the zero
level.

Hold SENSE only once VDDA is up. With VDDA at 0 V a tester holding the pin at 1.2 V drives a few
microamperes into it through the pass device's drain-to-well diode.

The sequencer (rtl/sublume_seq.sv) runs at 50 MHz on VCCD. When test_en rises it enters bias only.
Each rising edge of step advances it through forced one, forced zero and back to bias only, and
sense_valid is asserted 32 clock cycles after each state is entered. When test_en falls it
returns to normal. test_en and step each pass a two-flop synchroniser, and rst_n is asserted
asynchronously and released on a clock edge.

The sequencer's testbench (tb/sublume_seq_tb.sv) also drives the channel model
(rtl/sublume_model.sv) from the sequencer's FORCE, FORCE_DATA and BIAS_ONLY. In each test state it
checks the model's laser current and SENSE once sense_valid is asserted, and in normal mode after
32 cycles of steady data. Seven code pairs are applied at random, from 0 and 0 to 15 and 15, and the
bench fails if any pair is missed in any state. The expected laser current is IBIAS, or IBIAS + IMOD
in forced one and in normal with a one, and SENSE is a twentieth of it. Both must lie within 5% of
the expected value, the window of the specification's sense rows, but the window is never narrower
than 5% of one bias step (9.15 uA of laser current), so that codes 0 and 0 can be checked.

## Model

rtl/sublume_model.sv is a timed real-number SystemVerilog model of the channel with its laser,
for Icarus. The data bit reaches the output stage after the decision delay, and the laser
current then moves to its new level as a first-order edge with a delay, with the push pair's
time constant on a rise and the pull pair's on a fall. The levels follow the codes as a step and
an offset for each DAC. The laser is the bench model's pad capacitance, series resistance and
junction with its capacitance, so the junction current and the light follow from the drive
current. The model also has the DC test modes and SENSE.

| Port | Direction | Type | Function |
|---|---|---|---|
| data | input | logic | the channel's input bit |
| bias_code[3:0], mod_code[3:0] | input | logic | BIAS_CODE and MOD_CODE |
| \force, force_data, bias_only | input | logic | FORCE, FORCE_DATA and BIAS_ONLY (force is a reserved word) |
| junction | output | real | laser junction current (A) |
| light | output | real | light (W) |
| out | output | real | OUT voltage (V) |
| sense | output | real | SENSE current (A) |

Its parameters are set by the model bench (`signoff sim signoff/sublume.toml model --corner tt`),
which characterises the blocks at the run's corner in one ngspice run (the extracted output
stage, with the other blocks as schematics). It takes the decision delay and both edges from the
data path in normal mode, and the levels from forced and bias-only states at codes 10 and 5. It
then runs the model on the PRBS7 as the prbs bench does and measures the light with the same
script. Its rise time is held within 15% of the transistors' at tt. The edges of the laser
current are not truly first order. The bench prints each fit's 50% point beside the simulated one
so that you can see the difference. The model leaves out the decision stage's AC coupling and the
speed limit of its line drivers, so it shows no baseline wander and says nothing about the
channel above 1.25 Gb/s.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top-level subcircuit sublume_top that the benches include |
| layout/ | the Magic script that draws the output stage from the kit's device generators |
| benches/ | the signed-off ngspice benches, the laser bench model, the model's PRBS testbench, and block benches under blocks/ |
| rtl/, tb/ | the sequencer, the channel model and their testbenches |
| scripts/ | Tcl: stimuli, the PRBS measurement, the model bench and its long runs, the sequencer's bench, reset test and flow |
| flow/ | the sequencer's OpenROAD configuration and constraints |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | measurement tests, their cases, and the planted faults |
| doc/ | design review, design notes, verification records, and the datasheet with its plot scripts |

## Runs outside CI

Longer runs are make targets, and their results are kept in Verification records (in doc).

| Target | What it runs |
|---|---|
| `make blocks` | every block bench at the five corners |
| `make bias-corners` | the bias block's currents at the five corners |
| `make r2-start` | prbs at ss_cold with the pattern starting on a zero and on a one |
| `make r2-settle` | prbs at ss_hot after 1.2 us of settling instead of 20 ns |
| `make codes-corners` | prbs at codes 0 and 0 and at codes 15 and 15, at ss_cold and ff_hot |
| `make r4-codes15` | codes 15 and 15 at ss_cold, with every output device's saturation margin |
| `make crossings` | every block bench at slow and cold with 3.6 V and at fast and hot with 3.0 V |
| `make crossings-passives` | the channel benches with slow devices and low R and C at 3.0 V and 85 C, and the reverse at 3.6 V and 0 C |
| `make supply-order` | start-up with VCCD before VDDA, and with VCCD left open, at the five corners |
| `make layout-png` | doc/layout.png, a picture of the drawn output stage from build/gds/sublume_output.gds |
| `make model-long` | the model bench at tt, then the model alone on PRBS15 at 1.25 and 2.5 Gb/s with its parameters |
| `make dac-records` | the bias and modulation DAC transfer, codes 0 to 15, at tt, ss_cold and ff_hot, with DNL and INL |
| `make datasheet-plots` | the datasheet's curves from prbs run folders (PRBS_RUNS) and the DAC records, with gnuplot |
| `make datasheet-table` | the datasheet's characteristics table from a whole signoff run (SHEET_RUN, SHEET_RUN_NAME) |
| `make prbs-samples` | prbs with 20 mismatch samples (SAMPLES, at least 2) at ss_hot (vcm 1.0) and at ff_cold (vcm 1.4), on 4 cores (JOBS) |
| `make idle-samples` | idle at the five corners, then with 20 mismatch samples (SAMPLES, at least 2) at ss_hot and ss_cold (vcm 1.2), on 4 cores (JOBS) |
| `make transitions-corners` | every DC test mode change with idle inputs at the five corners, on 4 cores (JOBS) |
| `make power-split` | the whole channel at tt with every block on its own supply, for the power of each block |
