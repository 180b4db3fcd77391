# Sublume datasheet

Sublume is a push-pull VCSEL driver hard macro for a short-reach optical transmitter on SKY130.
It takes a 1.25 Gb/s differential input and drives the anode of a VCSEL, whose cathode sits at
VPN (-0.4 V), with a programmable bias current and modulation current. It is built from g5v0d10v5 devices on a
3.3 V analog supply, with a 1.8 V logic supply for its control pins.

The output stage pushes current into the laser on a rising edge and pulls it out on a falling
edge, so both edges of the laser's junction capacitance are driven. A PMOS dummy load takes the
complementary current, and the current drawn from VDDA stays constant with the data. A DC test
mode lets a production tester read the laser current through a 1:20 sense pin without optics,
and a small sequencer on VCCD steps the test states.

At the nominal codes (10 and 10) the laser carries 1.83 mA at a zero and 6.17 mA at a one. With
a laser of 0.45 mW/mA slope above a 1.5 mA threshold this gives 0.15 mW and 2.10 mW.

## Block diagram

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

| Block | Function |
|---|---|
| receiver | on-die 100 ohm termination and a resistively loaded PMOS differential pair |
| decision stage | one comparator on the receiver's output, restored to rail-to-rail levels by an inverter chain, one gate that takes the data and every mode, a splitter into true and complement, and the four gate-line drivers |
| signal detector | holds the decision stage at a zero while the input carries no data, and drives SIGNAL_DETECT |
| output stage | the push PMOS pair, the pull NMOS pair, the standing sources of the laser and dummy branches, and the PMOS dummy load to VPN in a well of its own |
| dummy load loop | 1:20 replicas of the laser branch into a copy of the dummy load, and an amplifier that drives the load's well so that the dummy node sits at the laser's level |
| bias and DACs | the IREF mirror and two 4-bit binary DACs, the bias lines of the output stage and the sense replica |
| sense replica | 1:20 replicas of the laser branch with a loop that holds their drain at V(OUT), feeding SENSE |
| level shifters, vccd_ok and power-on hold | VCCD to VDDA shifters for every control pin, held at their safe values while VCCD is below about 1.2 V or VDDA is still coming up, and a forced zero for 0.3 to 0.5 us after each release |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VCCD | supply | 1.62 to 1.98 V | logic supply, low side of the level shifters |
| VSS | supply | 0 V | ground |
| VPN | supply | -0.4 V | laser cathode and dummy-load return |
| IN_P, IN_N | input | 400 mVpp differential, common mode 1.0 to 1.4 V | data, from 50 ohm per side into the on-die 100 ohm termination |
| IREF | input | 100 uA into the pin | reference current |
| BIAS_CODE[3:0] | input | VCCD | bias current, 0.183 mA a step, nominal code 10 (1.83 mA) |
| MOD_CODE[3:0] | input | VCCD | modulation current, 0.434 mA a step, nominal code 10 (4.34 mA) |
| FORCE, FORCE_DATA, BIAS_ONLY | input | VCCD | DC test controls, normally driven by the sequencer |
| OUT | output | 1.2 to 1.8 V with the specification's laser over the codes (1.8 V at codes 15 and 15) | laser anode |
| SENSE | output | held at 1.2 V by the tester | laser current divided by 20 |
| SIGNAL_DETECT | output | VCCD | high while the input carries data, low while the channel is squelched |

A laser whose anode sits higher at the nominal codes takes the dummy load loop out of its range at
VDDA 3.0 V, and the junction current then falls below threshold after each fall.

The sequencer is a separate synthesised block on VCCD with these pins.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | reset, asserted asynchronously and released on a clock edge |
| test_en | input | enters the DC test mode when high, asynchronous to clk |
| step | input | each rising edge advances to the next test state, asynchronous to clk |
| force, force_data, bias_only | output | to FORCE, FORCE_DATA and BIAS_ONLY of the driver |
| sense_valid | output | asserted 32 clock cycles after each test state is entered |

## Modes

| Mode | FORCE | FORCE_DATA | BIAS_ONLY | Laser current |
|---|---|---|---|---|
| normal | 0 | x | 0 | follows the data |
| bias only | 1 | 0 | 1 | IBIAS |
| forced one | 1 | 1 | 0 | IBIAS + IMOD |
| forced zero | 1 | 0 | 0 | IBIAS |
| squelch | 0 | x | 0 | IBIAS, while the input carries no data |

In normal mode the laser carries IBIAS at a zero and IBIAS + IMOD at a one. A single comparator
takes the decision, and one gate after it applies the data, FORCE, FORCE_DATA, BIAS_ONLY and the
signal detector, so that every change of mode reaches the four gate lines as an ordinary data
edge through matched paths. BIAS_ONLY holds the lines at a zero with the modulation current
still flowing in the dummy branch, as forced zero does, so leaving bias only restarts no current
source. BIAS_ONLY overrides FORCE_DATA.

The signal detector watches the receiver's output. While the input swing is below the deassert
level for longer than the deassert time, it holds the lines at a zero, so the laser sits at IBIAS
as a squelched transmitter, and SIGNAL_DETECT goes low. Data above the assert level releases the
lines within the assert time. The levels below are at the input pins, read by the detector's
block testbench (detect_tran, schematic) on a 625 MHz clock whose amplitude ramps over 1.2 us, at
every corner and both common modes. Near each level the detector responds slowly, so at a steady
amplitude it asserts below 102 mVpp at ss_cold and deasserts above 84 mVpp at ff_cold and ff_hot.

| Parameter | Min | Max |
|---|---|---|
| assert level, differential peak-to-peak | 102 mVpp | 151 mVpp |
| deassert level, differential peak-to-peak | 46 mVpp | 84 mVpp |
| assert time | | 9.3 ns |
| deassert time | 138 ns | 250 ns |
| detector supply current | | 68 uA |

Until the detector deasserts, an idle input leaves the laser at the level that the comparator's
own offset gives, which may be a one. Resumed data is received without error from the 16th bit
on (idle testbench, ss_hot).

![Junction current through idle input and through the DC test changes at ss_hot](squelch.png)

The upper plot is the idle testbench (1 us of idle input between PRBS7 data) and the lower one the
transitions testbench (every DC test change stepped by the sequencer, idle inputs), both at ss_hot
in the signoff run at commit 6315c78, drawn by doc/plots/squelch.gp.

While VCCD is below about 1.2 V, vccd_ok holds every level shifter output at 0. The codes then
read 0, FORCE reads 0, the bias block turns the modulation off, and the laser stays below
threshold while VDDA ramps. A power-on hold on VDDA does the same until VDDA has passed 2.25 to
2.80 V and a further 0.35 to 0.57 us, so you may bring the supplies up in either order. After
each release the channel is held at a forced zero for 0.29 to 0.51 us while its bias lines
settle, and the signal detector then holds it at the squelched zero until data arrives, so with
idle inputs the laser comes up to the zero level and stays there. Data applied during that
interval is ignored.

A slower VDDA ramp adds the time that VDDA takes from 90% of its level to the power-on trip, so
with a 10 us ramp at ss_cold the start-up exceeds 1000 ns.

Hold SENSE only once VDDA is up. With VDDA at 0 V a tester holding the pin at 1.2 V drives a
few microamperes into it through the pass device's drain-to-well diode.

## DC test sequence

The tester holds SENSE at 1.2 V and reads the current into the pin. The sequencer steps the
driver through three states, and each reading is taken once sense_valid is high.

1. Hold the inputs idle, release rst_n, and raise test_en. The driver enters bias only.
2. Wait for sense_valid (32 cycles, 640 ns at 50 MHz) and read SENSE, which is IBIAS / 20.
3. Give step a rising edge. It passes a two-flop synchroniser, and the driver enters forced one.
   Wait for sense_valid and read (IBIAS + IMOD) / 20.
4. Give step another rising edge for forced zero, wait for sense_valid and read IBIAS / 20
   again. This reading is the standing source less the pull tail, so it also screens the pull
   branch.
5. A third edge of step returns to bias only. Lower test_en to return to normal mode.

At the nominal codes the readings are 91.5 uA, 308.5 uA and 91.5 uA, and the specification's
screen is ±5% on the forced-one and forced-zero readings. The testbench that checks this
(dctest) raises test_en 100 ns after reset, steps at 900 and 1700 ns, and reads each state over
the 80 ns before the next step.

## Electrical characteristics

Every figure in the table is from `signoff run signoff/sublume.toml` at commit 6315c78, its
report and spec/values.csv, and the prbs, dctest and startup run logs of the same run. The
output stage was simulated as extracted from its layout (capacitance only), and the other blocks
as schematics. The laser is the bench model of the specification (no temperature dependence).
Unless a row says otherwise, the codes are 10 and 10, IREF is 100 uA, the input is PRBS7 at
1.25 Gb/s, 400 mVpp differential from 50 ohm sources with 100 ps edges, and the supplies ramp from
0 V over 1 us.

| Corner | Process | VDDA | VCCD | Temperature |
|---|---|---|---|---|
| tt (typical) | typical | 3.3 V | 1.8 V | 27 C |
| ss_cold | slow, high R and C | 3.0 V | 1.62 V | 0 C |
| ss_hot | slow, high R and C | 3.0 V | 1.62 V | 85 C |
| ff_cold | fast, low R and C | 3.6 V | 1.98 V | 0 C |
| ff_hot | fast, low R and C | 3.6 V | 1.98 V | 85 C |

Where a figure was taken at both input common modes (1.0 and 1.4 V), each corner's column gives
the worse of the two, and min and max are over all ten runs. The typical value is the tt column.
Power is a locked row at tt only, so its other corners are read from the prbs run logs of the
same run.

<!-- characteristics: begin -->
<!-- written by scripts/datasheet_table.tcl from the signoff run at commit 6315c78; edit the script, not the table -->

| Parameter | Unit | tt (typ) | ss_cold | ss_hot | ff_cold | ff_hot | Min | Max | Specification |
|---|---|---|---|---|---|---|---|---|---|
| optical one level | mW | 2.106 | 2.110 | 2.125 | 2.092 | 2.107 | 2.092 | 2.125 |  |
| optical zero level | mW | 0.152 | 0.150 | 0.144 | 0.154 | 0.153 | 0.144 | 0.154 |  |
| optical rise, 10 to 90% | ps | 96.8 | 106.0 | 124.1 | 84.6 | 91.3 | 84.6 | 124.1 | at most 300 |
| optical fall, 90 to 10% | ps | 93.3 | 100.0 | 126.7 | 82.2 | 106.3 | 82.2 | 126.7 | at most 300 |
| edge asymmetry, \|tr − tf\| / mean | % | 3.9 | 5.9 | 2.0 | 2.9 | 15.2 | 2.0 | 15.2 | at most 20 |
| eye width at the mean level | UI | 0.940 | 0.924 | 0.892 | 0.954 | 0.920 | 0.892 | 0.955 | at least 0.6 |
| bit errors over one PRBS7 period | bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |
| overshoot of the light above the one | % of swing | 7.1 | 9.1 | 8.9 | 4.0 | 6.5 | 4.0 | 9.1 | at most 20 (project) |
| least junction current | mA | 1.695 | 1.678 | 1.683 | 1.584 | 1.615 | 1.584 | 1.695 | at least 1.5 (project) |
| non-monotonic optical edges | edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | at most 0 (project) |
| power from every supply, laser included | mW | 64.2 | 56.3 | 56.7 | 72.4 | 73.4 | 56.2 | 73.4 | at most 90 at tt |
| SENSE, bias only | uA | 91.32 | 91.47 | 91.53 | 91.12 | 91.24 | 91.12 | 91.53 |  |
| SENSE, forced one | uA | 308.14 | 308.63 | 308.75 | 307.42 | 307.87 | 307.42 | 308.75 | 293.075 to 323.925 |
| SENSE, forced zero | uA | 91.32 | 91.47 | 91.53 | 91.12 | 91.24 | 91.12 | 91.53 | 86.925 to 96.075 |
| sense loop phase margin, worst state | deg | 80.9 | 82.2 | 82.3 | 79.7 | 80.1 | 79.7 | 82.3 | at least 60 |
| start-up, later supply at 90% to settled | ns | 224.4 | 392.8 | 339.5 | 100.2 | 100.0 | 100.0 | 392.8 | at most 1000 |
| start-up with VCCD first, VDDA at 90% to settled | ns | 658.6 | 933.7 | 968.7 | 429.3 | 445.1 | 429.3 | 968.7 | at most 1000 (project) |
| junction current above the one at power-up with VCCD first | % of swing | -52.54 | -51.77 | -52.23 | -52.65 | -53.41 | -53.41 | -51.77 | at most 20 (project) |
| eye width at 2.5 Gb/s | UI | 0.301 | 0.290 | 0.425 | 0.541 | 0.784 | 0.290 | 0.784 | at least 0.52 (stretch), unmet in 3 of 5 runs |

<!-- characteristics: end -->

### Power by block

The testbench power_split (`make power-split`) runs the whole channel at tt with PRBS7 and codes
10 and 10, every block on its own VDDA source, and averages each source's power over 100 ns of
data. The figures below are from its run at commit 47a366e (extracted output
stage, other blocks as schematics).

| Block | Power at tt (mW) |
|---|---|
| output stage, from VDDA (laser and dummy branches) | 33.52 |
| decision stage | 17.29 |
| receiver | 4.33 |
| VPN, laser cathode and dummy return | 3.28 |
| bias and DACs | 2.54 |
| sense replica | 1.67 |
| dummy load loop | 1.27 |
| IREF | 0.33 |
| signal detector | 0.18 |
| level shifters, vccd_ok and power-on hold | 0.02 |
| VCCD | under 0.001 |
| total | 64.43 |

The decision stage is over its 10 mW budget. Most of its power comes with the data: in its block
testbench it draws 0.63 mA with idle inputs and 5.3 mA with data (rx_tran, tt, bench line loads).

With VCCD up first and idle inputs the laser comes up to the zero level, because the decision
stage is held at a forced zero until the bias lines have settled and the signal detector then
squelches it, so the junction current stays well below the one. Power is specified at tt alone,
and the other corners are given for your supply budget. At 2.5 Gb/s, a stretch goal, the channel
makes bit errors at every corner but ff_cold.

Mismatch is specified at ss_cold (3.0 V, slow, 0 C). Over 40 fixed-seed samples of the same run
the modulation current has a sigma of 0.024 mA against the specification's 0.130 mA (3% of
4.34 mA), untrimmed. SENSE spans 304.25 to 313.72 uA forced one and 88.50 to 94.94 uA forced zero
as mean ± 3 sigma, inside both ±5% windows.

### DAC transfer

These figures are from `make dac-records` (bench dac_sweep) at commit 4f8f34c, on the same
netlists (extracted output stage, other blocks as schematics), at tt, ss_cold and ff_hot. Both
codes were stepped together, so the forced-one current at code N is IBIAS and IMOD both at code
N. The step is the endpoint fit from code 0 to code 15, and DNL and INL are in LSB of that fit.
IMOD is the forced-one current less the bias-only current.

| Parameter | Unit | tt (typ) | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|
| IBIAS at code 10 | mA | 1.8370 | 1.8397 | 1.8364 | 1.83 |
| IMOD at code 10 | mA | 4.3263 | 4.3340 | 4.3219 | 4.34 |
| bias step | mA | 0.18395 | 0.18405 | 0.18417 | 0.183 |
| modulation step | mA | 0.43040 | 0.43068 | 0.43028 | 0.434 |
| bias DAC DNL, worst | LSB | 0.007 | 0.003 | 0.013 | |
| bias DAC INL, worst | LSB | -0.018 | -0.008 | -0.032 | |
| modulation DAC DNL, worst | LSB | -0.019 | -0.023 | -0.016 | |
| modulation DAC INL, worst | LSB | 0.055 | 0.066 | 0.046 | |
| 20 x SENSE against the laser current, worst over codes 1 to 15 | % | -0.04 | -0.10 | -0.87 | |

Both DACs are monotonic at every code at all three corners. At ff_hot the worst SENSE error is at
code 1 in bias only, where SENSE carries an offset of about -0.08 uA at 85 C (seen at code 0),
and it is within 0.3% from code 3 upwards. The modulation step shrinks by about 3% from code 1
(0.436 mA at tt) to code 15 (0.422 mA), which gives its INL a bow of about 0.06 LSB. Its cause has
not been traced.

A code change settles within 500 ns when you step down, and at tt it takes about 350 ns from bias
only at code 0 to forced one at code 15. Stepping up from code 0 is slower, because the bias lines must
first slew on a few tens of uA, and a code of 0 reached from code 1 still leaves 12 to 15 uA of
bias current (49 to 61 uA forced one) after 500 ns. The level shifters hold every code at 0
until VCCD and VDDA are up, so code 0 after power-up is clean (under 1 uA).

## Curves

### Optical eye

![Optical eye at tt, ss_hot and ff_cold](eye.png)

Light from the laser model over the second PRBS7 period, folded on two UI around the mean-level
crossings, from the prbs runs of the signoff run at commit 6315c78 with the output stage
extracted from its layout and the other blocks as schematics. tt (vcm 1.2 V) is the typical eye,
ss_hot (vcm 1.0 V) the narrowest, and ff_cold (vcm 1.4 V) the fastest, with the slow settling of
the zero after each fall. The dashed line is the mean level. ngspice's
devices are silent in transient, so the eye holds the deterministic jitter alone.

### Laser current and SENSE against the codes

![Laser current and 20 x SENSE against the codes](dac_transfer.png)

Laser current in bias only and forced one (lines) and 20 x SENSE (circles) at tt, ss_cold and
ff_hot, from the DAC records above (extracted output stage, other blocks as schematics, commit
4f8f34c).

### DAC linearity

![DNL and INL of both DACs](dac_linearity.png)

DNL and INL of the bias and modulation DACs, endpoint fit, from the same records.

### Power against corner

![Power against corner](power.png)

Mean power from every supply over the second PRBS7 period, laser and IREF included, at both
input common modes, from the prbs runs of the signoff run at commit 6315c78 (extracted output
stage, other blocks as schematics). The 90 mW limit applies at tt.

### Layout

![Output stage layout](layout.png)

The drawn output stage, 177,280 um² (302 by 587 um), with the laser and dummy branches of the
push pair, the pull pair and the standing sources placed common-centroid (ABBA with dummies at
the ends), and the dummy load in its own well. This is the extracted layout used for every figure
above. The other blocks have no layout in this edition.

## Model

rtl/sublume_model.sv is a timed real-number SystemVerilog model of the channel with its laser,
for Icarus, with the same DC test modes and SENSE. Its levels, delays and edge time constants are
characterised at the corner by the model bench (`signoff sim signoff/sublume.toml model`), which
simulates the channel with the extracted output stage and writes the model's parameters. The
model's figures below are from that bench in the signoff run at commit 6315c78, against the
transistors' prbs run at tt and vcm 1.2 of the same run.

| Parameter | Unit | Model, tt | Transistors, tt |
|---|---|---|---|
| optical rise, 10 to 90% | ps | 98.02 | 96.77 |
| optical fall, 90 to 10% | ps | 91.66 | 93.20 |
| eye width | UI | 0.965 | 0.940 |
| light at a one | mW | 2.098 | 2.106 |
| light at a zero | mW | 0.147 | 0.152 |

The model's rise is 1.3% above the transistors' at tt, within the 15% that the specification
allows. On the earlier channel with two decisions it was 14.5% below them at ss_cold (model bench
at commit 4f8f34c), where no row compares them, and that corner has not been characterised on the
present channel. The model's edges are first order, so it leaves out the S-shaped start of each
edge, the overshoot of the one and the slow settling of the zero, and it has no AC coupling, so
it says nothing about baseline wander or about the channel above 1.25 Gb/s.

## Open items

Every row of the specification is met at every corner. These items are still open in the
signoff pending list at this edition.

| Item | State |
|---|---|
| 2.5 Gb/s stretch row | 0.290 UI at ss_cold against 0.52 UI, with bit errors at every corner but ff_cold |
| decision stage power | 17.3 mW at tt against a 10 mW budget, the channel 64.4 mW against the 59.9 mW of the earlier channel |
| idle, transition and mismatch rows in CI | run at ss_hot on the nominal die in CI, met at every corner and under mismatch outside it (verification records) |
| dummy load loop after a supply dip | its power-up hold is not re-armed by a very short dip of VDDA |

## Regenerating the curves

You need gnuplot (Debian's gnuplot-nox). `make dac-records` reruns the DAC sweep at tt, ss_cold
and ff_hot and writes build/results/dac_CORNER.dat. `make datasheet-plots` draws eye.png,
power.png, dac_transfer.png and dac_linearity.png from the prbs run folders in PRBS_RUNS (by
default build/signoff/sublume/spec/prbs, which every signoff run empties and refills) and the
records in DAC_RESULTS (by default build/results), and prints the folders it read. The curves in
this edition were drawn from the prbs, idle and transitions run folders of the signoff run at
commit 6315c78 (eye.png, power.png and squelch.png, by gnuplot with the scripts in doc/plots, as
`make datasheet-plots` calls them) and from the DAC records of commit 4f8f34c. doc/layout.png is drawn by `make layout-png`.
