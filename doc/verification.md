# Verification records

These runs sit outside CI. Each was run once with `signoff sim` on the schematic, unless its
heading names the extracted layout, from the make target named in its heading, at commit 49ea5a0 of this repository unless the heading names another
(the bias block has not changed since 92ba2b5).

## Pattern start (make r2-start, design review R2)

prbs at ss_cold and vcm 1.2 V, with the PRBS7 pattern starting on a zero (the signed-off bench)
and on a one (prbs_start_one).

| Start | eye_ui | tr_ps | tf_ps | asym_pct | bit_errors | offset_mv |
|---|---|---|---|---|---|---|
| zero | 0.9639 | 76.27 | 68.32 | 11.0 | 0 | 11.83 |
| one | 0.9589 | 76.30 | 68.44 | 10.9 | 0 | 6.39 |

The edges and the eye agree within 0.005 UI. The slicer offset depends on the start and is above
its 10 mV target on a zero start, as the slicer_offset row shows. The run at ss_hot with 1.2 us
of settling has not been made.

## Codes 15 and 15 (make r4-codes15, design review R4)

output_codes15 at ss_cold. The margin is VDS less VDSAT of the tails and cascodes on both the
laser and dummy sides (the on switches are in triode by design).

| State | Laser mA | 20 x SENSE mA | Error | OUT V | Least margin |
|---|---|---|---|---|---|
| forced one | 9.177 | 9.151 | -0.29% | 1.691 | 0.103 V |
| forced zero | 2.744 | 2.729 | -0.57% | 1.264 | 0.079 V (dummy-side push cascode) |

20 x SENSE is within 1% of the laser current in both states. At ss_hot, run once from the
block bench, the push cascode is 0.1 V into triode at codes 15 and 15 while the laser current
and SENSE hold, so ss_hot is not covered by this target.

## Bias currents (make bias-corners, design review R1, at commit 92ba2b5)

bias_dc at nominal codes and at code 15. share is the standing IMOD/2 share, pull the pull tail,
and the difference is a percentage of IMOD/2.

| Corner | IBIAS mA | Error | share mA | pull mA | share - pull | code 15 share - pull |
|---|---|---|---|---|---|---|
| tt | 1.8224 | -0.42% | 2.1635 | 2.1620 | 0.07% | 0.37% |
| ss_cold | 1.8278 | -0.12% | 2.1727 | 2.1669 | 0.26% | 0.61% |
| ss_hot | 1.8307 | +0.04% | 2.1755 | 2.1723 | 0.15% | 0.56% |
| ff_cold | 1.8150 | -0.82% | 2.1516 | 2.1530 | -0.06% | 0.16% |
| ff_hot | 1.8207 | -0.51% | 2.1584 | 2.1641 | -0.26% | 0.04% |

IBIAS holds its 1.5% budget and the share and pull tail hold their 0.5% budget at nominal codes.
At code 15 the difference reaches 0.61% at ss_cold.

## Supply order (make supply-order, design review R5, at commit 1a8f1d1)

startup_vccd_first ramps VCCD over 1 us and then VDDA, with the bench reference, 1 us later, at
codes 10 and 10 in normal mode with idle inputs. Settling is counted from VDDA at 90%, and the
peak is the junction current after VDDA is up. startup_vccd_open leaves VCCD on 100 Mohm to
ground and ramps VDDA alone, at codes 10 and 10, forced one.

| Corner | Settle ns | Peak mA | Peak at ns | Final mA | Open VCCD V | Open peak mA | Open mean uA |
|---|---|---|---|---|---|---|---|
| tt | 265 | 10.37 | 155 | 6.153 | 0.167 | 1.20 | 0.13 |
| ss_cold | 454 | 8.43 | 310 | 6.174 | 0.155 | 1.27 | 0.25 |
| ss_hot | 411 | 7.98 | 267 | 6.180 | 0.168 | 1.69 | 0.10 |
| ff_cold | 502 | 9.36 | 193 | 6.123 | 0.170 | 1.63 | 0.16 |
| ff_hot | 377 | 9.34 | 194 | 6.143 | 0.179 | 1.92 | 0.17 |

With VCCD first the channel settles within the startup row's 1000 ns at every corner, but the
junction current overshoots to 8 to 10.4 mA (11.9 mA at ff_hot with a 0.2 ns step) while the
decision stage resolves its idle state, as the design notes describe. With VCCD open, hold stays
asserted and the laser stays dark apart from the sub-nanosecond spikes of the VDDA ramp.

## Runs at commit 9b0f0b8

Every run below was made once with `signoff sim` on the schematic at commit 9b0f0b8, from the make
target in its heading. Older sections above keep the commits that made them.

### Settling and pattern start (make r2-settle, make r2-start, design review R2)

| Run | Corner | vcm | eye_ui | tr_ps | tf_ps | offset_mv | overshoot_pct | min_junction_ma |
|---|---|---|---|---|---|---|---|---|
| prbs after 1.2 us of settling | ss_hot | 1.2 | 0.9124 | 185.7 | 161.7 | 9.72 | 6.83 | 1.544 |
| prbs, pattern starting on a zero | ss_cold | 1.2 | 0.9415 | 145.8 | 141.0 | 10.71 | 9.15 | 1.773 |
| prbs, pattern starting on a one | ss_cold | 1.2 | 0.9359 | 144.9 | 141.0 | 5.13 | 9.15 | 1.770 |

The eye after 1.2 us agrees with the signed-off runs at ss_hot (0.9123 and 0.9125 UI) within
0.001 UI, as design review R2 asks. The slicer offset hardly changes with the longer settling,
so most of it is not the coupling settling.

### Bias currents and codes 15 (make bias-corners, make r4-codes15)

bias_dc gives IBIAS within 0.32% of 1.83 mA at every corner (worst -0.31% at ff_cold), the
standing IMOD/2 share and the pull tail within 0.04% of IMOD/2 of each other at nominal codes,
and within 0.18% at code 15 (ss_hot). output_codes15 at ss_cold gives 9.223 mA forced one with
20 x SENSE 0.12% low, OUT at 1.694 V, and a least saturation margin of 0.080 V on the push
cascode. The pull tail keeps 0.137 V.

### Supply order (make supply-order, design review R5)

| Corner | VCCD first: settle ns | VCCD first: peak junction mA | VCCD open: peak mA | VCCD open: mean uA |
|---|---|---|---|---|
| tt | 227 | 7.0 | 0.32 | 0.29 |
| ss_cold | 456 | 10.7 | 0.46 | 0.60 |
| ss_hot | 430 | 9.8 | 0.38 | 0.72 |
| ff_cold | 282 | 7.3 | 0.26 | 0.32 |
| ff_hot | 276 | 7.1 | 0.30 | 0.34 |

With VCCD first the channel settles within the startup row's 1000 ns, but the junction current
still overshoots to 7.0 to 10.7 mA while the decision stage resolves its idle state, 120 to
310 ns after VDDA is up. This is listed as open. With VCCD open, hold stays asserted and the
laser stays below threshold.

### Crossings (make crossings)

Every block bench ran at ss_cold with 3.6 V and at ff_hot with 3.0 V. Each block works at both
crossings. The level shifter's worst delay is 1.44 ns (ss_cold, 3.6 V), the vccd_ok trip points
are 1.44 and 1.08 V rising, the receiver's gain is 4.7 to 4.9 and 3.5 at 1.6 and 2.2 GHz, the
bias block holds IBIAS within 0.33%, and sense_dc holds each replica within 0.1%. The output
stage alone with ideal gate edges (output_tran) gives a fall of 303 ps and a light peak 16% above
the one at ss_cold with 3.6 V, so the whole channel was run there too:

| Crossing | vcm | tr_ps | tf_ps | asym_pct | eye_ui | overshoot_pct | min_junction_ma | bit_errors |
|---|---|---|---|---|---|---|---|---|
| ss_cold at 3.6 V | 1.4 | 115.8 | 298.4 | 88.2 | 0.948 | 14.8 | 1.830 | 0 |
| ff_hot at 3.0 V | 1.4 | 182.8 | 135.0 | 30.0 | 0.946 | 2.3 | 1.497 | 0 |

The channel still carries every bit at both crossings, but it misses the edge asymmetry row at
both and the junction floor by 3 uA at ff_hot with 3.0 V. At ss_cold with 3.6 V the fall has the
same slow tail as the one mended at ff_cold (the pull common-source node settles at a level that
depends on the dummy load against the laser), and at ff_hot with 3.0 V the rise has it. Both are
listed as open.

### Codes 0 and 15 (make codes-corners)

prbs_codes15 at ss_cold with vcm 1.2 gives a one of 3.48 mW and a zero of 0.57 mW, tr 137.1 ps,
tf 131.0 ps (asymmetry 4.5%), eye 0.965 UI, overshoot 4.7%, a least junction current of 2.63 mA
and 0 bit errors. At ff_hot it gives 3.47 and 0.56 mW, tr 138.6 ps, tf 129.3 ps (6.9%), eye
0.970 UI, overshoot 2.2%, a least junction current of 2.74 mA, 0 bit errors and 90.0 mW from
every supply (the power row is given at typical and nominal codes). At codes 0 and 0 the laser
carries no current, so the light is flat and the measurement stops (ss_cold and ff_hot), as
expected.

## Channel on the extracted output stage (signoff run, commit f7c8262)

`signoff run signoff/sublume.toml` simulated every channel bench with the output stage as Magic
extracted it from build/gds/sublume_output.gds (capacitance only) and the other blocks as
schematics. The prbs figures at every corner and common mode were these.

| Corner | vcm (V) | tr (ps) | tf (ps) | Asymmetry (%) | Eye (UI) | Overshoot (%) | Least junction (mA) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 158.22 | 158.31 | 0.06 | 0.975 | 5.77 | 1.827 | 59.79 |
| tt | 1.2 | 157.25 | 158.71 | 0.93 | 0.975 | 5.77 | 1.828 | 59.71 |
| tt | 1.4 | 156.86 | 158.79 | 1.22 | 0.975 | 5.76 | 1.828 | 59.62 |
| ss_cold | 1.0 | 171.69 | 156.87 | 9.03 | 0.945 | 8.06 | 1.819 | 52.10 |
| ss_cold | 1.4 | 171.89 | 156.54 | 9.34 | 0.945 | 8.06 | 1.819 | 51.85 |
| ss_hot | 1.0 | 216.09 | 177.29 | 19.73 | 0.918 | 6.78 | 1.689 | 52.63 |
| ss_hot | 1.4 | 215.03 | 177.14 | 19.32 | 0.918 | 6.77 | 1.690 | 52.41 |
| ff_cold | 1.0 | 143.63 | 253.83 | 55.45 | 0.980 | 4.41 | 1.824 | 68.08 |
| ff_cold | 1.4 | 142.96 | 254.11 | 55.99 | 0.980 | 4.40 | 1.824 | 67.92 |
| ff_hot | 1.0 | 175.01 | 150.99 | 14.74 | 0.961 | 3.60 | 1.826 | 69.09 |
| ff_hot | 1.4 | 173.57 | 151.64 | 13.49 | 0.962 | 3.53 | 1.826 | 68.94 |

On the schematic of the same circuits (commit 97bd5a6, single prbs runs) tt at vcm 1.4 read
128.97 and 138.54 ps, ss_cold at vcm 1.4 142.39 and 137.04 ps, and ss_hot at vcm 1.0 181.55 and
157.68 ps with a least junction current of 1.492 mA. Extraction slows the rise by 28 to 35 ps and
the fall by about 20 ps there, and the junction floor at ss_hot moves from a miss to 1.689 mA.
At ff_cold the fall has a tail from the pull common-source node, and the asymmetry misses (the
design notes, Output stage layout, give the cause and three attempts). The same run gave
sense_one 307.42 to 308.75 uA, sense_zero 91.12 to 91.53 uA, the sense loop's margin at least
79.7 deg, startup at most 147 ns, and over 40 mismatch samples at ss_cold imod_sigma 0.027 mA,
SENSE one 303.13 to 313.98 uA and zero 88.50 to 94.25 uA as mean ± 3 sigma.

prbs at the supply crossings on the extracted stage (single runs at commit e7087d9, vcm 1.4)
gave tr 135.9 ps and tf 377.5 ps (asymmetry 94.1%, overshoot 13.8%) at ss_cold with 3.6 V, and
tr 205.0 ps and tf 147.6 ps (asymmetry 32.6%, least junction current 1.647 mA) at ff_hot with
3.0 V, with no bit error in either.

The drawn stage's matching is by placement. The bias and modulation shares of both standing
sources, their cascodes, and the push and pull pairs are rows placed ABBA (laser side A, dummy
side B) with one shorted dummy unit at each end, and the OUT and dummy straps, trunks and
neutralising caps are mirrored about the rows' centre. The extracted wiring gives OUT 317 fF and
the dummy node 435 fF, 68 fF of it to vpn around the dummy load (layout of commit a872a93, which
the run above draws unchanged).

## Passives against the transistors (make crossings-passives, commit 4ffb299)

The target writes a configuration with two more corners from signoff/sublume.toml
(scripts/crossings_config.tcl) and runs prbs at vcm 1.4, dctest, imod, sense_loop and startup at
each, on the extracted output stage. ss_hot_lowrc has slow devices with low resistance and
capacitance at 3.0 V and 85 C, and ff_cold_highrc fast devices with high resistance and
capacitance at 3.6 V and 0 C.

| Corner | tr (ps) | tf (ps) | Asymmetry (%) | Eye (UI) | Offset (mV) | Overshoot (%) | Least junction (mA) | SENSE one, zero (uA) | Loop margin (deg) | Start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lowrc | 219.55 | 175.70 | 22.19 | 0.894 | 6.17 | 6.25 | 1.826 | 308.79, 91.54 | 81.4 | 38.4 |
| ff_cold_highrc | 137.91 | 147.32 | 6.60 | 0.953 | 11.31 | 5.49 | 1.823 | 307.39, 91.11 | 80.6 | 98.8 |

Neither run had a bit error. The asymmetry misses at ss_hot_lowrc, where the rise is slow as at
ss_hot, and the slicer offset misses at ff_cold_highrc. The fall at ff_cold_highrc has no tail
(147.3 ps against 254.1 ps at ff_cold with its own resistance and capacitance), which was not
traced further.

## Output core on the extracted layout (signoff/sublume_core.toml, bench core, commit ab190ca)

The core bench drives the drawn output stage, as extracted by signoff, into the laser model. It is
the only cell of that configuration. The gate lines come from the bench's own drivers of kit
devices on VDDA, fed with the PRBS7 pattern at 1.25 Gb/s as a rail-to-rail pair of sources with
100 ps edges through 50 ohm. Each polarity has a two-inverter buffer, and each line has a
predriver and driver of the decision stage's sizes, so the lines see the channel's source
impedance. One replica-sized switch on each line stands in for the sense block's gate load. The
bias lines come from the channel's bias block at codes 10 and 10, included in the deck as a
fixture. signoff simulates an included block that is not a cell as its schematic and only notes
"decks with kit devices that are in no layout: core (69)", so the printed "extracted netlists"
covers the output stage alone.

Each corner was run once with `signoff sim signoff/sublume_core.toml core --corner CORNER`.
edge_ps is the worse of tr_ps and tf_ps, and the core_edges row holds it to at most 300 ps. The
channel's figures come from prbs of signoff/sublume.toml at vcm 1.2, also with the extracted output
stage, run from a working copy of that bench that also saved the four gate lines.

| Corner | Bench | edge_ps | tr_ps | tf_ps | asym_pct | eye_ui | overshoot_pct | min_junction_ma | bit_errors |
|---|---|---|---|---|---|---|---|---|---|
| tt | core | 154.86 | 146.67 | 154.86 | 5.43 | 0.9826 | 5.83 | 1.823 | 0 |
| tt | channel | | 157.25 | 158.71 | 0.93 | 0.9749 | 5.77 | 1.828 | 0 |
| ss_cold | core | 157.34 | 144.86 | 157.34 | 8.26 | 0.9559 | 8.11 | 1.819 | 0 |
| ss_cold | channel | | 171.31 | 156.76 | 8.87 | 0.9448 | 8.06 | 1.819 | 0 |
| ff_hot | core | 152.94 | 148.95 | 152.94 | 2.64 | 0.9788 | 3.48 | 1.821 | 0 |
| ff_hot | channel | | 174.18 | 151.43 | 13.97 | 0.9615 | 3.56 | 1.826 | 0 |

`signoff run signoff/sublume_core.toml` on the circuits and configuration of commit 229ae4a,
run alone, ended SIGNOFF PASS. It passed drc, lvs, pex and the layout fault, and core_edges read
154.86, 157.34 and 152.94 ps at tt, ss_cold and ff_hot on the extracted layout, the same as the
single runs above. The run took about 4 minutes of wall time.

The gate lines were compared over the second pattern period of the same runs. Edges are 10 to
90% of VDDA, averaged over the 32 edges of each kind. The crossing is the mean voltage at which the
two lines of a pair cross. The lag is the time at half VDDA of the laser-side line (push_db or
pull_db) after push_d, on the rising data edge and then on the falling one.

| Corner | Bench | push rise, fall (ps) | pull rise, fall (ps) | push crossing (V) | pull crossing (V) | push_db lag (ps) | pull_db lag (ps) |
|---|---|---|---|---|---|---|---|
| tt | core | 130.0, 90.8 | 123.4 to 124.4, 121.0 to 121.6 | 1.119 | 2.542 | -32.0, 31.5 | 51.6, 7.9 |
| tt | channel | 130.2, 91.8 | 123.6 to 124.7, 120.7 to 121.3 | 1.125 (1.081 to 1.181) | 2.551 | -30.4, 32.0 | 53.5, 8.3 |
| ss_cold | core | 140.4, 94.5 | 129.7 to 131.2, 127.1 to 127.7 | 1.070 | 2.358 | -31.2, 30.4 | 59.0, 5.3 |
| ss_cold | channel | 141.0, 95.1 | 130.0 to 131.4, 126.7 to 127.1 | 1.143 (1.079 to 1.225) | 2.396 | -24.4, 26.4 | 65.3, 1.2 |
| ff_hot | core | 132.6, 96.8 | 131.8 to 132.4, 128.2 to 128.3 | 1.107 | 2.705 | -37.9, 37.8 | 47.6, 13.6 |
| ff_hot | channel | 133.6, 97.7 | 132.1 to 133.1, 128.1 to 128.3 | 1.185 (1.128 to 1.252) | 2.762 | -32.4, 34.3 | 54.0, 9.4 |

The bench's edges are within 1 ps of the channel's at every corner, and its crossings and lags
agree within 2 ps at tt. At ss_cold and ff_hot the channel's laser-side lines lag by 6 to 7 ps
more on the rising data edge, and its crossings spread by about 0.1 V with the data, which the
bench does not copy. The optical rise moves by almost 3 ps per ps of that lag, so the channel's
rise is 11 to 26 ps slower than the bench's, while the fall agrees within 4 ps. The core figure
is therefore the output stage's own edge with clean gate lines, and the channel's rows in
signoff/sublume.toml remain the judge of the whole path.

The light and junction current of the core runs at tt, ss_cold and ff_hot were plotted over the
first 12 ns of the second pattern period, the last two beside the channel's runs
(`gnuplot -c doc/plots/edges.gp CHANNEL_RUN CORE_RUN`). All are clean, with the half-step
shoulder on the fall and the slow settling of the zero over about 1 ns that the design notes
describe, and the shapes match the channel's apart from its longer latency. The junction current
stays above 1.8 mA.

## Channel model against the transistors (signoff sim, commit 1d91baf)

The model bench (`signoff sim signoff/sublume.toml model`) characterised the blocks with the
output stage as extracted and the other blocks as schematics, then ran the model on the PRBS7.
The transistors' figures come from the prbs bench, run at tt with vcm 1.2 at commit 72aaf6d
(the circuits of commit f7c8262, whose figures it reproduced exactly), and at ss_cold from the
signoff run at commit f7c8262.

| Corner | Netlist | tr (ps) | tf (ps) | Eye (UI) | One (mW) | Zero (mW) |
|---|---|---|---|---|---|---|
| tt | model | 147.00 | 156.19 | 0.9944 | 2.0985 | 0.1474 |
| tt | extracted output stage, vcm 1.2 | 157.25 | 158.71 | 0.9749 | 2.1116 | 0.1558 |
| ss_cold | model | 148.08 | 154.80 | 0.9822 | 2.1042 | 0.1490 |
| ss_cold | extracted output stage, vcm 1.0 and 1.4 | 171.69 to 171.89 | 156.54 to 156.87 | 0.945 | | |

At tt the model's rise is 6.5% below the transistors', against the specification's 15%, and its
fall 1.6% below. At ss_cold, which no row compares, the rise is 13.8% below. The bench fits each
edge on a single edge after four equal bits, while the prbs bench reports the worst edge of the
pattern with levels taken as medians, and the model leaves out the overshoot of the one and the
slow settling of the zero. The ss_cold characterisation also noted an operating point that
converged only by ngspice's transient fallback.

The model's light and junction current were plotted over the transistors' at tt
(doc/model.png, `gnuplot -c doc/plots/model.gp PRBS_RUN MODEL_RUN`). The latencies agree within
0.05 UI (1.317 against 1.363 UI). The model's edges are smooth first-order curves, where the
transistors show the half-step shoulder on the fall, the 5% overshoot of the one and the slow
settling of the zero.

The bench's own work at tt (one ngspice run of the characterisation, Icarus and the measurement)
took about 45 s of CPU, and the whole `signoff sim` run 100 s of wall time with the extraction of
the output stage.

The planted fault tests/faults/push_driver_narrow.patch was applied to a copy of commit 1d91baf,
and `signoff sim signoff/sublume.toml model --corner tt` there gave tr 510.24 ps, tf 151.81 ps and
an eye of 0.8503 UI, so model_rise misses its 300 ps. The fault has not been through
`signoff run` yet.

## Long PRBS on the model (make model-long, commit 1d91baf)

The target runs the model bench at tt and then the model alone in Icarus on one period of PRBS15
(32767 bits) at each rate, with the parameters of that run and a 1 ps step. The eye width and the
bit errors are measured over the whole period, as the prbs bench measures the second PRBS7
period.

| Rate (Gb/s) | Bits | Eye (UI) | Bit errors | One (mW) | Zero (mW) |
|---|---|---|---|---|---|
| 1.25 | 32766 | 0.9929 | 0 | 2.0985 | 0.1474 |
| 2.5 | 32766 | 0.9853 | 0 | 2.0983 | 0.1476 |

Both runs together took about 5 minutes on one core, most of it reading the 2.6 million samples
of the 1.25 Gb/s light. The model has no AC coupling in the decision stage, so the baseline
wander that the 150 ns coupling gives over the runs of up to 15 equal bits is not in these eyes.
At 2.5 Gb/s the model's edges are those fitted at 1.25 Gb/s, while the transistors' line drivers
were sized for 1.25 Gb/s and the prbs_fast bench reads 0.168 to 0.78 UI over the corners, so the
model's 0.985 UI is no estimate of the channel at that rate.

## DAC transfer on the extracted output stage (make dac-records, commit 0279fd9)

dac_sweep runs the whole channel with the output stage as extracted from its layout and the other
blocks as schematics, one `signoff sim` run a corner at tt, ss_cold and ff_hot. Both codes step
together. Code 0 is read first, in bias only and then forced one, while the bias lines are still
off from the supply ramp. The codes then step down from 15 to 1 in bias only and again in forced
one, one 500 ns window a code, and every current is the mean over the last 50 ns of its window.
IMOD is the forced-one current less the bias-only current at the same code. The step is the
endpoint fit from code 0 to code 15, and DNL and INL are in LSB of that fit, worst by magnitude
(scripts/dac_records.tcl, tested in tests/test_dac.tcl). The full tables are in
build/results/dac_records.txt and build/results/dac_CORNER.dat.

| Corner | Transfer | Step (mA) | Against nominal | DNL (LSB) | INL (LSB) | At code 10 (mA) |
|---|---|---|---|---|---|---|
| tt | IBIAS | 0.18399 | +0.54% of 0.183 | 0.007 | -0.016 | 1.8370 |
| tt | IMOD | 0.43035 | -0.84% of 0.434 | -0.019 | 0.054 | 4.3263 |
| tt | 20 x SENSE, bias only | 0.18399 | +0.54% | 0.007 | -0.016 | 1.8370 |
| tt | 20 x SENSE, one less bias only | 0.43011 | -0.90% | -0.021 | 0.059 | 4.3258 |
| ss_cold | IBIAS | 0.18409 | +0.60% | 0.003 | -0.007 | 1.8397 |
| ss_cold | IMOD | 0.43064 | -0.77% | -0.023 | 0.065 | 4.3340 |
| ss_cold | 20 x SENSE, bias only | 0.18410 | +0.60% | 0.003 | -0.007 | 1.8398 |
| ss_cold | 20 x SENSE, one less bias only | 0.43005 | -0.91% | -0.029 | 0.076 | 4.3328 |
| ff_hot | IBIAS | 0.18420 | +0.66% | 0.013 | -0.031 | 1.8364 |
| ff_hot | IMOD | 0.43025 | -0.86% | -0.016 | 0.046 | 4.3219 |
| ff_hot | 20 x SENSE, bias only | 0.18376 | +0.41% | 0.009 | -0.019 | 1.8326 |
| ff_hot | 20 x SENSE, one less bias only | 0.43042 | -0.82% | -0.017 | 0.045 | 4.3249 |

Both DACs are monotonic at every corner. Against code times the nominal step, IBIAS is within
0.79% at every code (ss_cold, code 1), inside the bias block's 1.5% budget, and IMOD within
0.86% (ff_hot, code 15). The modulation step shrinks by about 3% from code 1 to code 15, which
gives the INL bow of 0.05 to 0.07 LSB; its cause has not been traced. 20 x SENSE is within 0.04%
of the laser current at tt and 0.10% at ss_cold at every code from 1 to 15. At ff_hot it reads
0.88% low at code 1 in bias only and within 0.31% from code 3, because SENSE carries about
-0.08 uA at 85 C (its reading at code 0).

The bench prints settle_ua, the largest change of the laser current between the last two 50 ns
means of a window, and the window it came from. It reads 0.31, 0.23 and 0.51 uA at tt, ss_cold
and ff_hot, each in the forced-one window at code 1, where the lines' small-signal time constant
is longest. Two earlier forms
of the bench did not settle, and their figures were discarded:

- Stepping both codes up from 0 with 200 ns windows (tt) read 0.05 uA at code 1 in bias only
  against 0.18 mA, and forced one below bias only at code 3. From code 0 every bias line is off,
  and at code 1 the DAC's 18 uA must slew several pF of gate capacitance by about a volt.
- Stepping down from 15 with 250 and 300 ns windows (tt) settled every code but forced one at
  code 15, which is entered from bias only at code 0. It read 9.2583 and 9.2289 mA (settle_ua
  482 and 30 uA), against 9.2173 mA with 600 ns windows in ngspice run directly on a copy of the
  signoff deck. With 500 ns it reads 9.2156 mA.
- That copy also showed the laser current and SENSE ringing from step to step by about 10 uA in
  opposite phase, from the trapezoidal rule on the laser's series inductance at 2 ns steps. The
  bench now uses Gear integration.

Code 0 reached from code 1 still carries 13.1, 12.4 and 15.1 uA in bias only and 52.3, 48.7
and 60.7 uA forced one after 500 ns (tt, ss_cold, ff_hot), because the bias lines decay slowly
once their DAC current is gone. The bench prints these apart (bias_only_after_one_ma,
forced_one_after_one_ma) and takes code 0 from the start of the run, where it reads under 1 uA.

## Runs at commit 716c7c3 and 4f8f34c

These runs cover the circuits of commit 716c7c3 (the pull snubber, the 12 um pull predrivers, the
receiver with lower gain at the slow corners, and the power-on hold with its forced-one interval).
Commit 4f8f34c changes only documents and scripts. The channel's figures at the five corners are
in the Sublume datasheet (Electrical characteristics), from the signoff run at commit 716c7c3.

### Supply order (startup_vccd_first in the signoff run at 716c7c3, startup_vccd_open at 4f8f34c)

| Corner | VCCD first: release after VDDA at 90% (ns) | VCCD first: settle (ns) | VCCD first: peak during the ramp (mA) | VCCD first: peak after it (mA) | Settled one (mA) | VCCD open: peak (mA) | VCCD open: mean (uA) |
|---|---|---|---|---|---|---|---|
| tt | 440 | 581 | 0.040 | 6.179 | 6.163 | 0.037 | 0.29 |
| ss_cold | 714 | 860 | 0.018 | 6.201 | 6.174 | 0.018 | 0.29 |
| ss_hot | 745 | 878 | 0.020 | 6.201 | 6.178 | 0.019 | 0.34 |
| ff_cold | 215 | 356 | 0.046 | 6.166 | 6.147 | 0.045 | 0.26 |
| ff_hot | 225 | 360 | 0.032 | 6.165 | 6.158 | 0.033 | 0.30 |

With VCCD first the laser stays off while VDDA ramps and comes up to the one without overshoot.
With VCCD open, hold stays asserted and the laser stays below threshold.

### Passives against the transistors (make crossings-passives, commit 4f8f34c)

| Corner | tr (ps) | tf (ps) | Asymmetry (%) | Eye (UI) | Offset (mV) | Overshoot (%) | Least junction (mA) | SENSE one, zero (uA) | Loop margin (deg) | Start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lowrc | 216.77 | 180.05 | 18.51 | 0.892 | 5.30 | 6.17 | 1.778 | 308.79, 91.54 | 80.6 | 33.0 |
| ff_cold_highrc | 126.99 | 137.53 | 7.97 | 0.955 | 9.90 | 6.08 | 1.823 | 307.39, 91.11 | 81.4 | 99.1 |

Neither run had a bit error, and every figure holds its row. The slicer offset at ff_cold_highrc
has 0.1 mV of margin.

### Long PRBS on the model (make model-long, commit 4f8f34c)

PRBS15, 32766 bits, with the parameters of the model bench at tt: at 1.25 Gb/s the eye is
0.988 UI and at 2.5 Gb/s 0.975 UI, with no bit error at either rate. The model has no AC coupling
and first-order edges, so its 2.5 Gb/s eye says nothing about the transistors' (0.09 UI at tt in
prbs_fast).

### DAC transfer (make dac-records, commit 4f8f34c)

The figures are in the Sublume datasheet (DAC transfer). At code 10 they equal those of commit
0279fd9, the steps moved by at most 0.05 uA and the INL by at most 0.002 LSB.

## Idle input and DC test transitions (signoff sim, circuits of commit 30b9882)

These runs show the failing cases of the design review of the drawn channel (F1 to F3) on the
present channel, with its two AC-coupled decisions. Every run is on the extracted output stage
with the other blocks as schematics, one thread, vcm 1.2 where it applies.

| Bench | Corner | Samples | Least junction current | Peak junction current |
|---|---|---|---|---|
| idle | ss_hot | nominal | 1.013 mA | 9.10 mA (65.4% of the swing above the one) |
| idle | ss_hot | 4 | 0.0006 to 1.672 mA | 7.16 to 7.63 mA |
| idle | ss_cold | nominal | 1.699 mA | 6.62 mA |
| idle | ss_cold | 4 | 0.000 to 1.261 mA | 6.69 to 8.01 mA |
| transitions | tt | nominal | 0.036 mA | 14.41 mA (189.6% of the swing above the one) |
| transitions | ss_hot | nominal | 0.082 mA | 11.64 mA (125.5%) |

In the nominal idle run at ss_hot the decision stage flips by itself 740 ns into idle, and the
laser sits at 98.8% of the swing above the zero at the end of idle. In one ss_hot sample the push
pair stays off on both sides from 570 ns, and the first edge after idle reaches 7.63 mA. With
idle inputs, leaving forced zero for normal gives 11.17 mA at ss_hot, forced one to forced zero
dips to 1.39 mA, and bias only to forced one dips to 0.67 mA (0.42 mA at tt). The idle runs take
108 to 152 s of ngspice CPU (tran 50p), and transitions 253 to 286 s. idle at ss_hot was rerun
at commit b1009c7 with its post script (idle_min_junction_ma 1.013, idle_peak_pct 65.363,
idle_level_pct 98.815).

`make prbs-samples` was run with 2 samples (SAMPLES=2 JOBS=1) instead of 20, for want of time.
At ss_hot (vcm 1.0) the samples gave an edge asymmetry of 19.47 and 12.93% and a junction floor
of 1.507 and 1.664 mA. At ff_cold (vcm 1.4) sample 2 gave 73.81% (tf 248.79 ps). The 20-sample
runs of prbs and idle (`make prbs-samples`, `make idle-samples`) have not been run.

The signal detector's block bench (detect_tran) at every corner and both common modes gives the
levels and times below, on the schematic at commit c7d2fe3, before its power-on hold input (the two
common modes as 1.0 V / 1.4 V).

| Corner | Assert, pins (mVpp) | Deassert, pins (mVpp) | Assert time (ns) | Deassert time (ns) | VDDA current (uA) |
|---|---|---|---|---|---|
| tt | 120.8 / 117.8 | 60.5 / 58.1 | 6.3 / 6.1 | 181.8 to 194.2 | 54.5 |
| ss_cold | 104.4 / 102.5 | 47.2 / 45.6 | 5.4 / 5.4 | 232.6 to 245.6 | 47.7 |
| ss_hot | 132.0 / 128.4 | 60.6 / 57.7 | 7.5 / 7.3 | 230.3 to 250.1 | 43.2 |
| ff_cold | 122.0 / 119.1 | 66.3 / 64.1 | 6.2 / 6.0 | 137.6 to 145.6 | 68.3 |
| ff_hot | 150.8 / 146.2 | 83.7 / 80.1 | 9.3 / 8.9 | 138.1 to 148.6 | 58.9 |

With 4 mismatch samples at ss_cold (vcm 1.4, commit b1009c7) the
assert level is 91.9 to 108.1 mVpp, the deassert level 33.2 to 51.5 mVpp (148 to 228 mVpp at the
receiver output, against a receiver idle offset of 2.9 to 10.0 mV), the assert time at most
5.6 ns and the deassert time 239.7 to 259.9 ns. One sample still counts 2 transitions of detect
while VDDA ramps, because the bench releases the power-on hold from the start.

## Channel with one decision and the dummy load loop (circuits of commit 8450ba7)

The prbs figures are from `signoff run signoff/sublume.toml` on the circuits of commit 8450ba7
(extracted output stage, other blocks as schematics), except the two supply crossings, which are
prbs runs with the gate lines and inner nodes saved on the same circuits.

| Corner | vcm (V) | tr (ps) | tf (ps) | Asymmetry (%) | Overshoot (%) | Least junction (mA) | Non-monotonic edges |
|---|---|---|---|---|---|---|---|
| tt | 1.0 / 1.4 | 96.8 | 93.1 / 93.3 | 3.9 / 3.7 | 7.1 | 1.695 | 0 |
| ss_cold | 1.0 / 1.4 | 106.0 | 99.9 / 100.0 | 5.9 / 5.8 | 9.1 | 1.678 | 0 |
| ss_hot | 1.0 / 1.4 | 124.1 | 126.7 / 126.5 | 2.0 / 2.0 | 8.9 | 1.684 | 0 |
| ff_cold | 1.0 / 1.4 | 84.6 | 82.2 | 2.9 | 4.0 | 1.584 | 0 |
| ff_hot | 1.0 / 1.4 | 91.3 | 105.8 / 106.3 | 14.7 / 15.2 | 6.5 | 1.615 | 0 |
| ff_hot at 3.0 V | 1.4 | 117.4 | 133.3 | 12.7 | 5.0 | 1.704 | 0 |
| ss_cold at 3.6 V | 1.4 | 81.9 | 78.5 | 4.2 | 11.5 | 1.542 | 0 |

Every run has 0 bit errors. Against the two-chain channel (Runs at commit 716c7c3 and 4f8f34c)
the worst asymmetry falls from 16.2 to 15.2%, and both supply crossings, which missed or
nearly missed before (22.7% and 18.7%), meet the row. The least junction current at ff_cold
(1.584 mA) is the smallest margin, set by the undershoot after the last pull line edge.

The idle and transition rows of the same run, at ss_hot on the nominal die:

| Bench | Least junction current | Peak above the one | Other |
|---|---|---|---|
| idle (vcm 1.2) | 1.648 mA | 10.3% of the swing | 0.24% of the swing above the zero at the end of idle, no bit error from resumed bit 7 on |
| transitions | 1.663 mA | 9.1% of the swing | every DC test change with idle inputs, stepped by the sequencer |

Against the two-chain channel (Idle input and DC test transitions) the idle floor rises from
1.013 to 1.648 mA and its peak falls from 65.4 to 10.3% of the swing, and the transitions' floor
rises from 0.082 to 1.663 mA and their peak falls from 125.5 to 9.1%. At 2.5 Gb/s (prbs_fast of
the same run) the eye is 0.290 (ss_cold), 0.425 (ss_hot), 0.301 (tt), 0.784 (ff_hot) and
0.541 UI (ff_cold), with 20, 22, 12, 16 and 0 bit errors.

The same run missed the two VCCD-first rows: with idle inputs the channel now settles to the
squelched zero, so the bench's overshoot figure, taken against the settled level as the one,
divided by nearly nothing, and the settling took 1278 and 1375 ns at ss_cold and ss_hot, because
the power-on hold's quiet interval forced a one and the laser then stepped down to the zero. The
quiet interval now forces a zero, and the overshoot is taken against the specified 6.17 mA.

## Channel with the 2.5 Gb/s front end (signoff sim, circuits of commit 5bbe26e)

Single `signoff sim` runs on the extracted output stage, other blocks as schematics: prbs at
vcm 1.2 (tt), 1.4 (ss_cold, ff_cold) and 1.0 (ss_hot, ff_hot), prbs_fast at its own 1.2 V, and
power_split at tt. The earlier figures are those of the channel with one decision and the dummy
load loop (circuits of commit 8450ba7, above), except the power, which is power_split at commit
1831c97.

PRBS7 at 2.5 Gb/s (prbs_fast):

| Corner | Eye before (UI) | Bit errors before | Eye (UI) | Bit errors | Non-monotonic edges |
|---|---|---|---|---|---|
| tt | 0.301 | 12 | 0.713 | 0 | 0 |
| ss_cold | 0.290 | 20 | 0.663 | 0 | 0 |
| ss_hot | 0.425 | 22 | 0.552 | 18 | 2 |
| ff_cold | 0.541 | 0 | 0.852 | 0 | 0 |
| ff_hot | 0.784 | 16 | 0.233 | 11 | 7 |

Where bits are wrong, the eye figure folds crossings that belong to different bits, so only the
rows without bit errors meet the 2.5 Gb/s stretch row.

PRBS7 at 1.25 Gb/s (prbs):

| Corner | vcm (V) | tr (ps) | tf (ps) | Asymmetry (%) | Overshoot (%) | Least junction (mA) | Non-monotonic edges | Bit errors |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 126.6 | 129.2 | 2.0 | 4.6 | 1.824 | 0 | 0 |
| ss_cold | 1.4 | 136.7 | 118.1 | 14.6 | 5.7 | 1.749 | 0 | 0 |
| ss_hot | 1.0 | 147.6 | 144.4 | 2.2 | 6.3 | 1.749 | 0 | 0 |
| ff_cold | 1.4 | 110.6 | 208.3 | 61.3 | 3.6 | 1.818 | 0 | 0 |
| ff_hot | 1.0 | 107.0 | 212.6 | 66.1 | 4.7 | 1.819 | 0 | 0 |

The edge asymmetry row is missed at ff_cold and ff_hot, where the fall is slow, as the design
notes describe (Front end at 2.5 Gb/s). Before, the rise and fall were 96.8 and 93.1 ps at tt,
106.0 and 100.0 ps at ss_cold, 124.1 and 126.5 ps at ss_hot, 84.6 and 82.2 ps at ff_cold and 91.3
and 105.8 ps at ff_hot, with at most 15.2% of asymmetry. The tt row here and the prbs_fast rows at tt, ss_hot and
ff_hot are from runs of the same circuits in a second checkout.

The decision stage draws 17.91 mW at tt in power_split, against 17.29 mW at commit 1831c97. The
decision stage has since returned to the sizes of commit 1831c97 (design notes, Front end at
2.5 Gb/s), so none of these figures describe the present circuits.
## Mismatch samples and idle input at every corner (signoff sim, circuits of commit fb3cafb)

These runs use the circuits of commit fb3cafb with the extracted output stage, before the Newton
limit was raised. Some of them reached their operating point through ngspice's transient fallback
(idle at ss_hot and ff_hot, three prbs samples at each corner and two idle samples at ss_hot),
which gives the same figures as Newton on this channel (design notes, Transient operating point at
the hot corners).

prbs with 5 mismatch samples (`signoff sim ... prbs --samples 5`, the make prbs-samples runs with
SAMPLES=5), nominal die and worst sample:

| Corner | vcm (V) | Die | tr (ps) | tf (ps) | Asymmetry (%) | Overshoot (%) | Least junction (mA) |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.0 | nominal | 124.13 | 126.66 | 2.02 | 8.87 | 1.684 |
| ss_hot | 1.0 | 5 samples | 122.59 to 125.14 | 125.52 to 132.86 | 7.69 (sample 4) | 9.16 | 1.663 |
| ff_cold | 1.4 | nominal | 84.61 | 82.17 | 2.92 | 4.02 | 1.584 |
| ff_cold | 1.4 | 5 samples | 83.29 to 85.58 | 81.48 to 87.13 | 4.58 (sample 2) | 4.35 | 1.585 |

Every run has 0 bit errors and 0 non-monotonic edges. Against the two-chain channel, where two
samples at ff_cold gave 73.8% (Idle input and DC test transitions), the worst sample is now
7.7% at ss_hot. The 20-sample runs have not been made.

idle at vcm 1.2 at every corner (make idle-samples, first part), and with 4 mismatch samples at
ss_hot and ss_cold:

| Corner | Die | Least junction (mA) | Peak above the one (% of swing) | Level at the end of idle (% of swing) | First good resumed bit |
|---|---|---|---|---|---|
| tt | nominal | 1.730 | 7.9 | -0.22 | 7 |
| ss_cold | nominal | 1.642 | 10.9 | -0.06 | 0 |
| ss_cold | 4 samples | 1.624 | 12.7 | -0.07 to -0.01 | 0 to 7 |
| ss_hot | nominal | 1.648 | 10.3 | 0.24 | 7 |
| ss_hot | 4 samples | 1.624 | 10.6 | 0.23 to 0.30 | 7 |
| ff_cold | nominal | 1.656 | 6.4 | -0.40 | 7 |
| ff_hot | nominal | 1.685 | 8.4 | -0.24 | 7 |

Every idle row is met on every die, with no bit error from the sixteenth resumed bit on, and the
laser holds its last level until the detector deasserts and then sits at the zero.

transitions at every corner (make transitions-corners, the ss_hot figures from the whole run on
the circuits of commit 8450ba7, whose transitions bench and circuits are the same):

| Corner | Least junction current (mA) | Peak above the one (% of swing) | Deepest change |
|---|---|---|---|
| tt | 1.691 | 5.8 | bias only to forced one |
| ss_cold | 1.734 | 7.4 | bias only to forced one |
| ss_hot | 1.663 | 9.1 | not read from that run |
| ff_cold | 1.579 | 2.5 | bias only to forced one |
| ff_hot | 1.613 | 6.6 | bias only to forced one |

Both transition rows are met at every corner. The least current is the dip as the modulation
current steers into the laser on leaving bias only for forced one, thinnest at ff_cold.

## Not run yet

- Mismatch on the bias block alone.
- Mismatch on the dummy load loop beyond 8 samples of dummy_loop_dc at ss_cold (design notes,
  Dummy load loop). The loop has no mismatch row.
- The dummy load loop settled with data. prbs starts the loop from the levels of a forced state
  (design notes, Dummy load loop), and no bench runs data for the microseconds the loop needs.
- prbs with 20 mismatch samples and idle with 20 (make prbs-samples and make idle-samples with
  their default SAMPLES). Only 5 and 4 samples have been run.
