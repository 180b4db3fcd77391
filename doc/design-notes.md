# Design notes

Each entry is a design failure met while the channel was built, with its cause and the fix. Figures
name the bench and corner that gave them.

## Receiver and decision stage

- **Skew of 40 ps between the chains.** The first forcing gate used force_data directly, so with
  force low the complement chain's PMOS stack had one device off and rose slowly. Both set terms
  (force and force_data, force and not force_data) are now decoded first, so the two forcing gates
  present the same devices to the data. Skew dropped to 0.6 ps (rx_tran, tt).
- **Metastable start with zero input.** With identical chains and zero differential input, the
  operating point could settle with every line at mid-rail. The true slicer's NMOS is 2.5% wider
  (about 5 mV of offset), so the stage settles to a one.
- **Slow driver edges at ss_hot.** Drivers of 20 um NMOS and 48 um PMOS gave 139 ps into 160 fF.
  They are now 30 um and 72 um with larger predrivers, which gives 112 ps (rx_tran, ss_hot).
- **Coupling time constant too long at ss_hot.** 150 kohm with 1 pF gave 203 ns. The bias
  resistors are now 140 kohm, which gives 115 to 190 ns across corners (rx_ac).
- **Receiver gain too low.** Loads of 0.68 kohm gave a gain of 2.5. With 1.3 kohm loads the gain is
  3.5 to 4.6 and the bandwidth at least 1.55 GHz (rx_ac, every corner).
- **Sheet resistance of res_high_po.** It is about 320 to 350 ohm/sq in this PDK, so the 100 ohm
  termination is two wide strips in parallel.

## Bias, output stage and sense

- **IBIAS 4% high.** The NMOS DAC devices sat at about 1.3 V of drain voltage against 0.9 V on the
  IREF diode, and the first sizing left them near triode. The reference diode and both DACs now
  share the same switch drop and vcasn cascode, the DAC devices are wider, and the bias DAC unit is
  1% narrow to offset the PMOS mirror's drain-voltage error (bias_dc: within 0.9% at every corner).
- **PMOS mirrors at L = 0.5 gave 2 to 6% errors** from output conductance and cascode DIBL. Every
  source device is now L = 1, the standing-source cascode uses 30 units, and vcasp was lowered for
  more tail drain voltage.
- **tf of 190 ps against 44 ps for tr.** The 3 V edges on push_db and pull_db coupled into OUT in
  the same direction at each edge. Cross-coupled MIM neutralising capacitors (true line to OUT,
  complement line to the dummy) cancel the gate charge (output_tran with ideal gate edges: 86 and
  77 ps at tt).
- **Optical overshoot of 55 to 72% and the laser below threshold after every fall.** The
  neutralising capacitors of the entry above were 12 and 8 um on a side, several times the
  gate-drain charge they cancel, and the 3.3 V gate edges also kicked push_src and pull_src by
  0.3 to 0.4 V through the switches turning off. The nodes then returned that charge to OUT over
  0.5 to 1 ns. The light peaked at 3.5 mW against a settled 2.1 mW, and the junction current fell
  to about 0.1 mA after each fall (prbs, tt, vcm 1.2). The common-source nodes are now held by MIM
  capacitors (30 um on a side from push_src to VDDA, 24 um from pull_src to VSS), and the four
  neutralising capacitors are 6 um on a side. The push pair's well now carries its junction to
  the substrate (the PDK's pd2nw parasitic diode, 1200 um2 and 140 um), which adds about 110 fF to
  push_src. A larger pull hold capacitor (30 um) slowed the last 10% of the fall to 186 ps at
  ff_cold, because pull_src settles at a different level on a one (dummy drain) and on a zero
  (OUT drain).
- **Swing reduction was tried first.** The sense replicas have one switch each with no partner, so
  push_db must still rise to VDDA and pull_db must still fall to VSS, or the replicas conduct when
  they should be off. On the other side, a push low level of 1.0 V already cost 2.4% of the one
  level at ss_cold, and a pull high level of 1.8 V left pull_src at 0.47 V there. Only the dummy
  lines were free, and a push_d driver powered from VCCD (a 240 um PMOS) rose 130 ps after
  push_db fell. With a faster predriver its crossings with push_db moved up to 1.9 V, where both
  push switches were off. Both variants left 20 to 39% of overshoot and a least junction current
  of 0.34 to 1.57 mA (edges_channel, tt), so the swing was kept and the nodes were held instead.
- **Two-step optical edges once the nodes were held.** Each pair's leading line comes from the
  opposite chain at each edge (push_db and pull_d on the rise, push_d and pull_db on the fall), so
  any lag between the pull pair and the push pair, or between the chains, leaves the light at
  half step for a few tens of ps. The pull predriver NMOS set that lag. At 11 um the pull pair
  came on about 60 ps late on the fall. At 13 um the rise at ss_hot with 1.4 V common mode
  reached 195 ps against 156 ps for the fall (asymmetry 22.3%), because the slicer offsets there
  move the skew between the chains by about 30 ps with the data. At 12 um the fall was the slow
  edge instead (20.3% at tt, 26.7% at ff_cold with 1.0 V). Cross-coupled inverters between t4
  and c4 (2 and 4 um) held the chains together and gave 2.1, 1.5 and 14.2% at tt, ff_cold and
  ss_hot with 15 um predrivers, but with them the transient operating point of prbs at ss_cold
  never converged, and at half that size they no longer helped (29.7% at ss_hot). The
  predrivers are now 12.5 um, without the cross-coupled inverters.
- **Missing parasitics in the decision stage.** Its inner nets had no wire loads. They now carry
  estimates of 3 fF on the slicer and amplifier nets, 4 to 8 fF on the forcing gates and buffers,
  and 10 fF on the predriver outputs. The decision_force bench now loads the lines with 330 fF
  (push) and 250 fF (pull), the output stage's and sense replica's gate load after the change
  above, instead of 150 fF.
- **Weak push switch.** With its well at VDDA the push PMOS saturated at about 2.2 mA. Its well is
  now tied to the pair's common source.
- **Sense loop lost at forced zero.** OUT sits at 1.19 V at a zero, below the tester's 1.2 V, so an
  amplifier holding the replica exactly at V(OUT) railed and the loop had no unity-gain crossing.
  A poly resistor in the replica-side level shift now holds the replica about 0.12 V above OUT.
  The replicas are cascoded, so the ratio error stays under 0.6% (sense_dc, every corner), and
  the loop regulates in both states (sense_loop, 81 degrees or more at every corner).
- **Amplifier could not pull the pass gate low.** A single NMOS-input stage ran out of range. NMOS
  source followers now shift both inputs into a PMOS pair with an NMOS mirror load, and the pass
  device's well is tied to its source.
- **OUT levels below the plan's table.** The laser bench model gives 1.19 V at a zero, 1.50 V at a
  one and 1.69 V at codes 15 and 15, against 1.21, 1.56 and 1.79 V in the plan. The headroom
  budget was kept against the plan's higher figures.

## Optical edges of the channel

These figures come from prbs on the schematic, one run per corner and common mode, with the
circuits of commit cc7af35. The first row is the channel before the common-source nodes were
held (commit 215410f). Overshoot is in percent of the settled modulation amplitude, and the
least junction current is taken over the second pattern period.

| Corner | vcm (V) | Overshoot (%) | Least junction (mA) | tr (ps) | tf (ps) | Asymmetry (%) | Eye (UI) | Power (mW) | Offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, before | 1.2 | 69.07 | 0.132 | 68.96 | 68.87 | 0.13 | 0.953 | 59.61 | 8.81 |
| tt | 1.2 | 7.58 | 1.779 | 128.17 | 143.63 | 11.38 | 0.946 | 58.23 | 8.81 |
| tt | 1.0 | 7.58 | 1.779 | 127.88 | 143.87 | 11.77 | 0.945 | 58.33 | 8.57 |
| tt | 1.4 | 7.58 | 1.778 | 129.04 | 143.20 | 10.40 | 0.947 | 58.09 | 9.10 |
| ss_cold | 1.0 | 9.84 | 1.775 | 138.49 | 143.56 | 3.60 | 0.940 | 50.92 | 10.64 |
| ss_cold | 1.4 | 9.85 | 1.757 | 149.97 | 140.43 | 6.57 | 0.940 | 50.25 | 14.89 |
| ss_hot | 1.0 | 7.36 | 1.537 | 174.87 | 165.19 | 5.69 | 0.912 | 51.46 | 9.57 |
| ss_hot | 1.4 | 7.50 | 1.524 | 187.41 | 161.19 | 15.04 | 0.910 | 50.90 | 12.54 |
| ff_cold | 1.0 | 6.41 | 1.788 | 121.18 | 141.13 | 15.21 | 0.975 | 66.27 | 6.86 |
| ff_cold | 1.4 | 6.41 | 1.788 | 121.33 | 140.69 | 14.78 | 0.976 | 66.10 | 7.08 |
| ff_hot | 1.0 | 4.20 | 1.714 | 148.15 | 140.27 | 5.46 | 0.966 | 67.36 | 6.37 |
| ff_hot | 1.4 | 4.20 | 1.714 | 147.97 | 140.14 | 5.44 | 0.965 | 67.19 | 6.65 |

Every run has 0 bit errors. The edges are about twice as slow as before, because the held nodes
no longer add their charge to the edge, but they stay inside the 300 ps rows and the 230 ps
stretch rows. The least junction current at ss_hot (1.524 mA) is the smallest margin. Note that
the fall still shows a short notch halfway down, where the pull pair takes over from the push
pair. The slicer offsets at ss_cold (both common modes) and at ss_hot with 1.4 V are above
10 mV as they were before (10.66 and 12.54 mV from the earlier circuits at ss_cold with 1.0 V
and ss_hot with 1.4 V), so this change neither causes nor mends them. dctest at tt reads
307.41 uA forced one and 90.57 uA forced zero, the same as before.

To draw the light and junction current of two prbs runs, give their run folders (each holding
light.txt and junction.txt) to the plot script:

```
gnuplot -c doc/plots/edges.gp BEFORE_RUN AFTER_RUN edges.png
```

## Level shifter and VCCD detector

- **Unbuffered latch outputs were slow.** Loaded directly with 20 fF, the latch gave 1.2 ns at tt
  through its weak PMOS loads. VDDA inverters now buffer both latch nodes (worst 1.47 ns, ss_hot
  at 3.6 V, ls_delay).
- **Charge sharing during hold.** With the hold-enable NMOS below the input NMOS, an input toggling
  during hold pulsed out up to 2.3 V at ss_hot. The enable device now sits next to the latch node.
- **Hold asserted too slowly.** A 0.5 um hold device took over 1 ns to overpower the latch at
  ss_hot. It is now 1 um wide.
- **Trip point of vccd_ok too low.** The first rising trip points were 1.01 to 1.14 V. The source
  degeneration was raised from about 150 kohm to about 400 kohm, which gives 1.14 to 1.37 V
  (vccd_ok_trip, every corner).

## Sequencer

- **$isunknown in Icarus 13.** It reported a known concatenation as unknown. The testbench uses a
  reduction XOR compared with 1'bx instead.
- **force is a reserved word.** The output port is written as the escaped identifier \force, which
  Icarus, Yosys and d_cosim accept.

## Benches

- **Comparisons in ngspice's control language.** Inside let and if, > is not a comparison. The
  benches use gt, lt and le.
- **Operating point lost in mismatch samples.** At full supply, 3 of 40 samples at ss_cold found
  no operating point (the IREF diode's cascode loop in the bias block), and a 1 Tohm shunt on every
  node made it 10 of 40. The imod bench now ramps the supplies and IREF from zero, so the start is
  a transient from a trivial operating point, and it reads the currents 300 ns or more after the
  state is set. Reading them 50 ns after VCCD came up had left 2% of settling error.
- **Bench reference current at zero supply.** An ideal 100 uA IREF source into a bench supply that
  starts at 0 V drove the bias block's body nodes until the time step collapsed at 40 ns. The
  startup bench ramps IREF with VDDA, as a reference derived from the same supply would.
- **Laser current spikes before VCCD.** During the VDDA ramp, with the inputs idle, the decision
  stage toggles a few times, and each toggle couples charge through the neutralising capacitors
  into OUT, which carries no standing current while VCCD is absent. The junction current peaks at
  1.2 to 1.9 mA for well under a nanosecond (startup, every corner), while its mean from 1.2 to
  2 us is 0.3 uA (startup, ss_cold). The startup bench prints both.
- **Slicer offset at the slow corners (first attempt, analysis).** The mean of each slicer input
  against vth over the second pattern period reaches 14.9 mV at ss_cold with 1.4 V common mode
  (prbs), against a 10 mV target. It falls from 25.5 mV over the first period to 14.9 mV over the
  second, at the coupling time constant (about 180 ns at ss_cold), so it is the coupling still
  settling a step in the receiver output's mean that the data causes, not a steady error. It
  depends on the pattern's start (11.8 mV on a zero, 6.4 mV on a one at vcm 1.2, make r2-start).
  The receiver's tail has 0.35 V of VDS there, near triode. Two fixes are open: more tail
  headroom in the receiver, or a shorter time constant within the 100 ns lower bound.
- **Operating point of the decision chain is marginal.** An 11.5 um pull predriver NMOS failed the
  operating point at ss_cold with 1.0 V common mode, while 11 um converges at all ten prbs runs.
- **Transient fallback for the operating point.** In the CI run of the configuration, prbs at
  ss_cold (both common modes), prbs_fast at ss_cold and dctest at tt found their operating point
  only through ngspice's transient fallback, after gmin and source stepping failed. The figures of
  those runs agree with the neighbouring corners, but a latch could start unsettled that way. The
  fix still to make is the one the imod bench already has (supplies and IREF ramped from zero), or
  a bias reference that converges on its own.
