# Design notes

Each entry is a design failure met while the channel was built, with its cause and the fix. Figures
name the bench and corner that gave them.

## Receiver and decision stage

The entries on chains, slicers and coupling concern the first decision stage, two AC-coupled
single-ended chains, which one decision has since replaced (next section).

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
- **Receiver tail in triode at 1.4 V common mode.** The tail ran on vbp at 10 uA/um and needed
  0.53 V of VDS at ss_cold, against the 0.35 V left to it. Its current fell to 0.84 mA at idle and
  rose when the data switched the pair, so both outputs' mean moved 13.3 mV between idle and data
  (DC operating points at ss_cold, vcm 1.4), and the slicer offset read 14.9 mV (prbs, ss_cold,
  vcm 1.4). The tail now has its own 50 uA PMOS diode, 30 um wide, fed through an NMOS mirror, at a
  sixth of the current density (VDSsat 0.22 V). The mean now moves 3.3 mV, the tail carries
  1.19 mA at tt and 1.02 mA at ss_cold with vcm 1.4, and the gain is 4.63 to 4.69 with at least
  1.59 GHz (rx_ac, ss_cold) and 4.14 to 4.27 with at least 1.56 GHz (rx_ac, ss_hot).
  The tail carries mult=24 beside m=24 so that its mismatch is drawn per unit. The pair's n-well,
  which sits on the tail node, is modelled with the kit's n-well diode
  (sky130_fd_pr__model__parasitic__diode_pd2nw, the converted nwdiode model) at an estimated 16 by
  34 um, about 70 fF at ss_cold. ngspice warns that the model's IKR is too small and ignores it.
- **Gate-line edges with the real line loads.** rx_tran loaded each line with 150 fF. With the
  470 fF push lines and 285 fF pull lines that the output stage and sense replica present, the
  worst 20-80% edges are 102 ps rising and 89 ps falling at tt, and 133 ps and 114 ps at ss_hot,
  against the decision stage's 120 ps budget (rx_tran).
- **Sheet resistance of res_high_po.** It is about 320 to 350 ohm/sq in this PDK, so the 100 ohm
  termination is two wide strips in parallel.

## One decision for the four gate lines

The two AC-coupled single-ended chains failed with idle inputs, at DC test mode changes and under
mismatch (Verification records, Idle input and DC test transitions). The decision stage now takes
one decision. A PMOS comparator on the receiver's differential output, with three current
mirrors, swings rail to rail. Two inverters restore its edges, and one AOI gate takes the data,
FORCE, FORCE_DATA, BIAS_ONLY and the signal detector's squelch, so that every change of mode
reaches the lines as an ordinary data edge. Two buffers drive a splitter whose true path has a
pass gate in place of the complement path's extra inverter, with a cross-coupled pair between
the two. The push predrivers and the line drivers are those of the two-chain stage. Unless a
figure says otherwise, prbs figures below are prbs_dbg runs (the prbs deck with the gate lines and
the output stage's inner nodes saved) on the extracted stage, tt at vcm 1.2, ss_cold and ff_cold
at 1.4, ss_hot and ff_hot at 1.0.

- **Slow AOI edge.** The AOI gate drove the splitter directly and its falling edge took 300 ps,
  so the pass-gate path ran 31 ps ahead of the inverter path on one edge and 3 ps on the other
  (rx_tran with the new stage, tt). Two inverters now buffer the AOI gate into the splitter.
- **True and complement apart by 20 to 40 ps.** With true and complement inverters of PMOS to
  NMOS 2, the true line led by 4 ps on a rising edge and 43 ps on a falling one; with 3, by 37 and
  18 ps. At 21 to 8 um, with a 6 by 18 um inverter on the complement path and 5 by 10 um keepers,
  the two meet within 10 ps at tt, ss_hot and ff_cold (rx_tran with the new stage).
- **Crossings aligned, steering not.** With the pull predrivers at 15 and 30 um the pull lines
  crossed within 6 ps of the push lines at every corner on bench capacitors (rx_tran with the new
  stage), but on the extracted stage every fall stalled at the mean and pull_src dipped to 1.07 V
  and came back over 0.5 ns (tf 250.5 ps at tt, 294.8 ps at ff_cold). Where the pull lines cross
  high, the pair steers when its rising line turns its side on, not at the crossing, because the
  side whose drain sits higher takes most of the current at once, and the dummy node sits 80 to
  360 mV above OUT. The pull predrivers were swept from 10 by 13 to 20 by 40 um. At 16 by 32 um the
  channel gives tr and tf of 133.6 and 121.3 ps at tt (9.6%), 151.6 and 127.1 ps at ss_hot
  (17.6%), 127.7 and 119.0 ps at ss_cold with vcm 1.4 (7.1%) and no non-monotonic edge, but 127.8
  and 237.0 ps at ff_cold (59.9%) and 143.7 and 112.9 ps at ff_hot (24.0%).
- **Fall tail at ff_cold, three attempts on the extracted stage.** After the fast part of each fall
  the light stops at 16% of the swing and reaches the 10% point only 0.15 ns later, while pull_src
  moves from the dummy node's level to OUT's through its hold capacitor. The pull snubber at
  77, 240 and 480 ohm gave tf 249.2, 225.8 and 213.9 ps at ff_cold. The dummy load at 340 and
  400 um (in place of 280 um) gave 201.4 and 174.7 ps at ff_cold, but the rise at ff_hot slowed to
  158.2 and 178.6 ps (40.3% and 54.4%), so no PMOS load width serves both fast corners. A 18 and
  35 fF capacitor from pull_d to pull_src, which would carry the level change at each edge, was
  tried on the schematic only (asymmetry 30.5% and 34.8% against 21.2% without it at ff_cold),
  and not drawn. The cause is the dummy node's levels, which part from the laser's over the
  corners, and the fix is a dummy load that follows the laser's V = R I + n ln(1 + I/Is).
  With the present decision stage the pull lines steer 28 to 43 ps after the push lines, which
  keeps the same tail under the 10% point at ff_cold (9.07%, prbs at commit 716c7c3).
- **Hold capacitors left out.** With both pairs' lines switching together, their gate charge into
  the common-source nodes largely cancels, so the hold capacitors were tried without. With no pull
  hold capacitor and snubber the fall at ff_cold is still 209.1 ps (49.3%), and ss_hot misses at
  23.0% (tt 15.1%, ff_hot 17.5%). With neither hold capacitor ff_cold gives 212.0 ps (61.6%) and
  ss_hot 6.6%, with 11.8% overshoot. So the tail at ff_cold is not the hold capacitor's alone.
  In the run without the pull hold capacitor, vcasn and pull_mid fall 20 to 25 mV after each fall
  and settle over about 0.4 ns, the tail's own time, while vb_bias, vb_mod, vb_pull and sl_mid
  stay within 15 mV (prbs with these nodes saved, ff_cold, vcm 1.4). The charge that these
  movements carry accounts for about 0.1 mA of the 0.6 mA tail, so the tail is not traced yet.
- **Bias only dipped to 0.73 mA on leaving it.** BIAS_ONLY turned the modulation DAC off, so
  push_src discharged into OUT and the dummy while the push tail was off. On leaving bias only
  for forced one or for normal, the laser-side push switch came on with push_src below OUT and
  took current out of the laser until the tail had recharged its 1.8 pF (transitions, ss_hot,
  least 0.725 mA). BIAS_ONLY now goes to the decision stage, which holds the lines at a zero, and
  the modulation current keeps running into the dummy branch. The laser current in bias only is
  the same IBIAS as in forced zero, and no change of mode restarts a current source (least
  1.799 mA, peak 9.5% above the one, transitions, ss_hot).
- **The fall tail came from the dummy node's levels.** With the dummy load loop (Dummy load loop,
  below) pull_src moves by about 1 mV between a one and a zero, and the fall at ff_cold is 66.9 ps
  with the 44 um pull predrivers (prbs_dbg). A scratch run that moved only the dummy's VPN return
  showed how sharp the effect is. At ff_cold, with the dummy at the laser's level at 1.83 mA the
  fall was 71.3 ps, and 25 mV above it 175.8 ps, with a non-monotonic fall at every edge.
- **Rise the slow edge once the levels matched.** With the loop and 16 by 44 um pull predrivers
  the asymmetry was 24.3 to 31.0% at every corner (tr 91.4 to 130.6 ps, tf 66.9 to 102.3 ps),
  because the laser-side pull switch let go of OUT after the push pair had steered. A stronger
  PMOS in the pull predriver brings the pull lines' falling edges forward, and so the laser-side
  pull's turn-off on a rise. At 48 um the asymmetry is 18.1% at tt and 18.0% at ff_cold, at 52 um
  it is 3.8% at tt, 2.0% at ss_hot, 2.9% at ff_cold, 5.8% at ss_cold and 14.7% at ff_hot, and at
  60 um the dummy-side pull lets go before the laser side takes over on a fall, and the fall
  slows to 117.2 ps at tt and 159.0 ps at ff_cold with the junction current down to 1.38 mA. The
  pull predrivers are 16 by 52 um.
- **Idle with one decision.** At ss_hot (vcm 1.2, nominal) idle holds the junction current between
  1.784 mA and 9.7% of the swing above the one, sits at the zero at the end of idle (0.1% of the
  swing) and has every bit right from the seventh resumed bit on (circuits before the dummy load
  loop). Until the detector deasserts, about 245 ns into idle, the laser holds the level that the
  comparator's offset gives, a one on the nominal die.
- **Power-up settled late once the channel squelched.** With idle inputs the power-on hold's
  quiet interval held the lines at a forced one, and the detector then squelched the laser to
  the zero, so the laser stepped down after the interval and settled 1278 and 1375 ns after VDDA
  reached 90% at ss_cold and ss_hot, against 1000 ns (startup_vccd_first, whole run on the
  circuits of commit 8450ba7). The quiet interval now forces a zero, the squelched state, so the
  laser comes up at the zero and stays there. The bench's overshoot figure had taken the settled
  level as the one, and now takes the specified 6.17 mA.
- **Transient operating point at the hot corners.** prbs and dctest at ff_hot (and, on earlier
  circuits of this stage, at ss_hot) reached their operating point only through ngspice's
  transient fallback. Nodesets on the well of the dummy load, the comparator's tail and the loop's
  filter nodes did not change that (prbs_dbg, ss_hot). No block keeps Newton from converging.
  From 0 V it converges at every corner, but it needs 42 to 181 iterations, and ngspice gives up
  after 100 (operating points alone, dctest and prbs at vcm 1.0 and 1.4 at every corner, prbs at
  vcm 1.2 at tt, ss_hot and ff_hot, commit 1831c97). dctest needs 181 at ff_hot and 96 at ss_hot,
  prbs at vcm 1.0 needs 107 and 80, and prbs at tt with vcm 1.0 needs 138. Given a converged
  solution on every other node, the sense loop started from 0 V costs 55 to 97 iterations, the
  dummy load loop 86 to 111 and every other block 24 to 38 (22 with every node given). The count
  moves widely with small circuit changes. Without the splitter's keepers dctest converged in 47
  iterations at ff_hot, but needed 156 at tt and fell to gmin stepping at ss_hot, so a circuit
  change only moves the failure to another corner. Gmin and source stepping do not help, because
  they pass through the hysteresis of the power-on and VCCD detectors. Source stepping stalls at
  62% of the supplies, and without the power-on hold's hysteresis device true gmin stepping
  completed (dctest, ff_hot). The spice options now allow 500 Newton iterations (itl1=500). A
  larger limit changes no circuit, and a run that converged within 100 iterations takes the same
  steps to the same solution.

  The limit proved only to hide the problem. With the output stage's fingers merged (Benches,
  Simulation time), prbs fell back to the transient operating point at 1 of its 11 corners and
  common modes, and with the KLU solver at 7 of 11, on the same circuit. The op was that fragile
  because of the decision stage. With idle inputs its comparator and restore chain sit exactly at
  their balanced point (decided and turn at 1.82 V at tt), a high-gain chain that Newton crosses
  back and forth. Nodesets on the receiver's tail and the bias lines alone, as in the benches, did
  not stop this. Nodesets on the stage's gating logic at its held levels (enable low, the forced
  and gated lines at their squelched state) gave a direct Newton solution in all 11 prbs cases
  (operating points of the prbs decks, merged stage), while the comparator alone (decided and
  turn) failed in 3 of 11. The nodesets are in the decision stage's netlist, so every bench that
  holds the stage gets them.

## Front end at 2.5 Gb/s

At 2.5 Gb/s (prbs_fast) the channel's eye is lost in the decision stage, ahead of the gate lines.
The receiver was left as it was, because its differential output moves its crossings by under
2 ps with the data at tt, ss_cold and ss_hot. The losses were traced with a scratch copy of rx_tran that sends PRBS7 at 2.5 Gb/s and reads, for each node, how far its
crossing delay after the input edge moves with the data. rx_tran_fast is rx_tran with its
16-bit word sent at 2.5 Gb/s, so it shows latency, edges and skews but little of the run-length
effects below.

The changes below were made together in commit 5bbe26e and then taken back out of the decision
stage, because that channel misses the 1.25 Gb/s edge asymmetry row at ff_cold and ff_hot. The
decision stage is again the one of commit 1831c97. Figures of the whole channel are in the
verification records (Channel with the 2.5 Gb/s front end).

- **Comparator mirror switched off.** The receiver's 1.5 V of differential swing steers the
  comparator pair fully, so the mirror diode on the idle side lost all its current and its node
  decayed in subthreshold for about 1 ns (da from 1.55 to 0.8 V at tt). The next edge then started
  from a level set by the run length, and the comparator output moved by 33 ps with the data at tt
  and 32 ps at ss_cold. A 50 uA PMOS on vbp into each diode brought this to 11 and 9 ps, and 25 uA
  with the wider restore inverter to 28 and 21 ps. With 25 uA the movement at the push line at
  1.25 Gb/s falls from 16 to 1 ps (scratch runs, tt).
- **Single bits lost before the predrivers.** The splitter's 5 by 10 um keepers fought the pass
  gate through most of each edge, and the 8 by 21 um true and complement inverters drove 128 um of
  predriver gate each. At tt a single bit reached only 2.7 V on line_b and 2.2 V on true, and the
  push line missed it. In commit 5bbe26e the keepers are 1 by 2 um, the true and complement
  inverters 16 by 42 um, and the restore inverters, the gate, the buffers and the splitter are
  widened for a fanout near 2.5. Widening the front alone (comparator, restore, gate and buffers,
  with the old splitter and true and complement inverters) gave 0.409 UI with 8 bit errors at tt
  (prbs_fast), against 0.713 UI with no error in commit 5bbe26e.
- **Faster predriver inputs moved the pull steering.** With the faster true and complement edges
  and the 52 um pull predriver PMOS, the fall at 1.25 Gb/s slowed to 164.6 ps at tt (asymmetry
  46.5%) and 160.9 ps at ss_cold (32.7%), the slow fall that the pull predriver sizing had
  removed (One decision for the four gate lines). Changing only the splitter already gave 20.7% at
  tt, while the front alone kept 1.8% (prbs, tt). At 44 um the asymmetry at tt was 24.6%, at 40 um
  2.0%, and 40 um also holds ss_cold (14.6%) and ss_hot (2.2%). At ff_cold and ff_hot the fall
  takes 208.3 and 212.6 ps (61.3 and 66.1%), so no single pull predriver width serves the slow and
  fast corners with these true and complement inverters. The pull predrivers must be set again,
  by the steering instant at every corner, before the wider inverters can be used.
- **Hot corners at 2.5 Gb/s.** Commit 5bbe26e gives 0.713, 0.663 and 0.852 UI with no bit error
  at tt, ss_cold and ff_cold, but 18 bit errors at ss_hot and 11 at ff_hot (prbs_fast). At ss_hot
  every stage's 20-80% edge is 130 to 240 ps (230 ps at the comparator output, scratch run), so a
  single bit shrinks through the seven stages between the comparator and the true and complement
  inverters and is lost at the buffers. Wider and narrower chains, a five-stage chain with an OAI
  gate on the restore inverter, a 20% larger comparator tail, other mirror ratios, degeneration
  of the pair and a resistor across the mirror diodes were tried at ss_hot in the scratch bench,
  and none carried single bits through the buffers. The errors at ff_hot were not traced.
- **Power.** The decision stage of commit 5bbe26e draws 17.91 mW at tt (power_split), against
  17.29 mW at commit 1831c97. Feeding the stage's parts from separate sources in the scratch bench
  at 1.25 Gb/s and tt (bench capacitors on the lines) gave 1.16 mA for the comparator and restore
  chain, 0.51 mA for the true and complement inverters, 1.55 mA for the predrivers and 2.29 mA
  for the drivers. By estimate, the charge of the lines, the drivers' drains and the drivers' gates
  accounts for all but about 0.3 mA of the last two, so crowbar current is not where the power
  goes, and the 10 mW budget cannot be met without smaller drivers or a smaller line swing.
  Weakening the keepers saved about 0.11 mA, and the bleed currents cost about 0.15 mA. Versions
  closer to the old power (a comparator tail of 250 to 270 uA with 15 to 25 uA of bleed, a narrower
  chain, 12 by 32 um true and complement inverters) gave 0.38 to 0.48 UI at tt (prbs_fast).

## Signal detector

- **Follower pair averaged small signals.** The first cut ran each 3 um follower at 4 uA, in strong
  inversion, so at small amplitudes both devices conducted and the node took the mean of rx_p and
  rx_n instead of the lower one. Assert and deassert read 220 and 113 mVpp at the pins (detect_tran,
  tt, vcm 1.0). The followers are now 6 um at 0.53 uA, in weak inversion, which gives 121 and
  61 mVpp (detect_tran, tt, vcm 1.0).
- **Level follower at twice the current.** Running the reference follower at twice the peak
  follower's current left only about 10 mV between the idle peak and the deassert level, so
  deassert took 287 ns and tripped at 28 mVpp (detect_tran, tt, vcm 1.0). The reference now runs at
  0.45 uA against 0.53 uA.
- **Detect high while vbp is absent.** Early in the VDDA ramp the comparator had no tail current,
  the second stage floated up and detect rose for about 40 ns (detect_tran, tt). A weak NMOS
  (0.42 by 5 um, gate on VDDA) now holds the second stage low.
- **Deassert near 300 ns at the slow corners.** A 0.4 pF peak capacitor gave 294 to 302 ns at
  ss_cold and ss_hot. It is now 0.32 pF, which gives 230 to 250 ns there and 138 to 149 ns at the
  fast corners (detect_tran, every corner).
- **Power-up false assert under mismatch.** While the receiver is unpowered its outputs and the
  tap sit at VSS, so only the followers' 15% current difference (about 5 mV) favours idle. In one
  of four samples at ss_cold with vcm 1.4, detect was high from 0.60 to 0.86 us before it settled
  low (detect_tran, ss_cold, sample 3). The detector now takes the power-on hold, which holds
  detect low until VDDA and VCCD are up. Its block bench releases the hold from the start, so that
  it still shows the detector's own start-up.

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
- **Forced-zero SENSE spread under mismatch.** Over 40 samples at ss_cold (sense_dc) forced-zero
  SENSE had a sigma of 4.01 uA (4.4% of 91.5 uA), and 3.86 uA at tt. With every other device
  held ideal in turn, the pull replica gave 2.95 uA, the pull reference 1.71 uA, the standing
  replica 1.14 uA, the IMOD/2 copy 0.90 uA, the vb_bias diode 0.82 uA and the bias DAC 0.70 uA
  (ss_cold). The mod DAC and the vb_mod diode cancel in the difference. At a fixed current a
  mirror's mismatch in strong inversion falls with L and hardly with W (a single PMOS at 100 uA
  gave 0.8 to 1.2% at L = 1 for W from 30 to 80 um, 0.5 to 0.65% at L = 2 and 0.27% at L = 4,
  ss_cold), and the replicas' currents are fixed by the 1:20 ratio. Every PMOS source unit is
  now 80 x 2 um, every pull unit 88 x 4 um, and the IREF mirrors and both DACs L = 4 with their
  W doubled, so the overdrives are unchanged. Over 40 samples at ss_cold (imod), forced-zero
  SENSE has a sigma of 0.90 uA (0.99%) and its mean less and plus three sigma span 88.59 to
  94.01 uA, forced one spans 303.82 to 313.76 uA, and the sigma of imod_ma fell from 0.050 to
  0.027 mA. sense_dc gives 0.94 uA at ss_cold and 0.89 uA at tt (40 samples).
- **Pull tail near triode at codes 15.** The L = 4 tail needs more drain voltage than the
  L = 0.5 unit at the same overdrive, and its margin fell from 0.124 to 0.046 V (output_codes15,
  ss_cold, forced one). The vcasn diode is narrowed from 1.8 to 1.4 um, which lifts vcasn about
  0.1 V and gives 0.137 V to the tail and 0.46 V to the pull cascode (0.177 and 0.35 V at
  ff_hot).
- **IBIAS 0.5 to 0.7% low with the longer DAC.** The bias DAC unit was 1% narrow to offset the
  PMOS mirror's drain voltage error, which the L = 2 sources and L = 4 DAC have mostly removed.
  The unit is now 1.823 times the reference, and IBIAS is within 0.31% at every corner (bias_dc).
- **SENSE current with VDDA absent.** With VDDA and IREF at 0 V and the pin held at 1.2 V,
  0.32 to 1.08 mA flowed into SENSE (the sense_dc circuit with its supplies at zero, every
  corner). The pass gate sat at 0 V, so the channel conducted from the pin into the replica node
  and on through the unpowered replica PMOS devices to VDDA. A small PMOS from the pin to the
  pass gate, gated by VDDA, now holds the pass device off until VDDA exceeds SENSE by |Vth|.
  It is 0.42 x 8 um, because a 1 x 0.5 um device sent dctest at ss_cold to the transient
  fallback for its operating point. 0.05 to 6.6 uA remain, mainly through the pass device's
  drain-to-well diode, and the sense figures and loop margins are unchanged (sense_dc and
  sense_loop, every corner).
- **Transient fallback for the bias operating point.** vcasn comes from vbp, vbp from the IREF
  diode, and the IREF diode conducts only once vcasn is up, so Newton's start lifted iref
  without bound. An NMOS diode from iref to vcasn now gives IREF a path that lifts vcasn, and it
  is 0.6 V reverse biased in operation. prbs at ss_cold (vcm 1.0 and 1.4), prbs_fast at ss_cold
  and dctest at tt, ss_cold and ff_hot now converge by gmin stepping, without the transient
  fallback. Without the diode, prbs at ss_cold with vcm 1.0 still falls back. The start remains
  fragile, because plain Newton still fails on the bias block alone while the mod DAC carries
  current (bias_dc, every corner), and an unrelated small device in the sense block was enough
  to send dctest at ss_cold back to the fallback.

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

- **A slow tail on the fall at ff_cold once the sources grew.** With the longer source and pull
  units of the sense matching work (commit f8839ec), prbs at ff_cold with vcm 1.4 gave tf
  264.6 ps against tr 126 ps (asymmetry 71%), because the light settled over about 1 ns after
  each fall and the tail sat above the 10% level. Probing the output stage showed vb_pull
  stepping by about 8 mV with every transition (1.0864 to 1.0956 V over the second period,
  higher on a zero), which moved all twenty pull tails with the data. The single replica pull
  switch in the sense block had no partner, so its 88 x 4 um tail fell out of saturation
  whenever pull_db was low, and its gate charge went into vb_pull. The push replica did the same
  to vb_mod (3 mV). Three attempts on the output stage alone did not mend it: a wider dummy load
  (400 um) fixed ff_cold but gave asymmetry 33% at ff_hot, a smaller pull hold capacitor (18 um)
  left the least junction current at 1.474 mA at ss_hot, and decoupling vcasn and vcasp with
  1.8 pF each left tf at 283 ps. An RC filter of 70 kohm and 1.8 pF on both replica gates
  mended the edges (ff_cold asymmetry 12.9%) but left forced-one SENSE at 291.8 uA in dctest at
  tt, because vb_mod steps by over 1 V between bias only and forced one and the filter had not
  settled 700 ns later. Each replica switch now has a partner on the true line, as in the output
  stage, so the replica tails never leave saturation (dctest at tt: 308.15 and 91.32 uA; prbs
  at ff_cold, vcm 1.4: tf 143.1 ps, asymmetry 13.7%, at commit 9b0f0b8).
- **Pull neutralisation against the dip at ss_hot.** The least junction current at ss_hot sits
  after each fall, where the pull_d edge, the last of the four, couples through its neutralising
  capacitor. Neutralising capacitors of 5 um on the pull lines lifted it from 1.55 to 1.75 mA,
  but the smaller cancellation brought the fall tail at ff_cold back (tf 220 ps with the
  replica filter). With 6 um kept, the pull hold capacitor is 22 um, between the 24 um that left
  the tail at ff_cold (asymmetry 18.4%) and the 20 um that left 1.507 mA at ss_hot (prbs with the
  replica filter, working copies of commit de8c926).

- **Edge asymmetry missed at the crossings (one open after three attempts).** prbs at ss_cold with 3.6 V
  gives tf 298.4 ps against tr 115.8 ps (88.2%), and at ff_hot with 3.0 V tr 182.8 ps against
  tf 135.0 ps (30.0%) with a least junction current of 1.497 mA (vcm 1.4, commit 9b0f0b8). Both
  look like the pull hold capacitor's tail of the entry above, at the supplies where the dummy
  load and the laser differ most. The pull snubber of the entry on the pull hold capacitor in
  "Output stage layout" brings ss_cold with 3.6 V to 18.6% and ff_hot with 3.0 V to 22.3%, and
  with the receiver of the slicer offset entry they read 18.7% and 22.7% (prbs, extracted, vcm
  1.4, commit f0d6497). The ff_hot crossing is a slow rise (196.3 against 156.2 ps), because there
  the dummy node's high level sits 82 mV below OUT's, so the push node must rise about 60 mV at
  every rise. The attempts on it are those of that entry: the pull snubber (32.6 to 22.3%), a
  second 150 ohm snubber on the push hold capacitor (8.5% there, but 23.1% at ff_cold, 15.6% at
  tt and 28.6% at ss_cold with 3.6 V), and cascodes between the pull switches and their drains
  (21.6% at ff_cold and 21.0% at ss_hot in output_tran). Every one trades one corner against
  another, because the dummy load's levels and the laser's part by up to 190 mV over the corners
  and supplies, and no PMOS load tried tracks the laser (third attempt of the fall-tail entry). A
  dummy load regulated to OUT's levels would be needed. It is now built (Dummy load loop), and
  the two crossings read 8.1% and 5.5% on the extracted stage with it.

To draw the light and junction current of two prbs runs, give their run folders (each holding
light.txt and junction.txt) to the plot script:

```
gnuplot -c doc/plots/edges.gp BEFORE_RUN AFTER_RUN edges.png
```

## Dummy load loop

The dummy load is a PMOS of 440 x 0.8 um (ten units of two 22 um fingers) with its gate and drain
on VPN, in an n-well of its own (load_well). The dummy load loop block (sublume_dummy_loop) drives
that well so that the load sits at the laser's level for the same current. The block repeats the
sense block's replicas on the same bias and gate lines (the standing source replica, and the push
and pull replicas with their partners), so its node copy carries a twentieth of the laser current
in every state, and feeds it into one 22 x 0.8 um finger of the load on the same well. A single
amplifier stage compares copy with OUT and drives the well. Because the copy follows the laser's
present current, the loop needs no data history, and a copy above OUT pulls the well down, which
lowers the load's threshold.

| Pin | Use |
|---|---|
| push_d, push_db, pull_d, pull_db | gate lines, for the replica switches and partners |
| vb_bias, vb_mod, vcasp, vb_pull, vcasn | bias lines of the output stage |
| out | laser node, the reference |
| load_well | well of the dummy load and of its copy, driven by the amplifier |
| vbp | PMOS bias line, 10 uA for the amplifier |
| vdda, vss, vpn | supplies, laser cathode |

The amplifier is an NMOS pair (20 x 1 um) with a PMOS mirror load (4 x 4 um) on a 2 uA tail. Each
input first passes through about 55 kohm and 0.4 pF (20 ns), because copy and OUT differ by up to
0.3 V for tens of ps at each edge, which would switch the pair fully and bias the loop by the
edges' shapes. A 1 pF MIM capacitor on the well sets the dominant pole. The loop draws 0.32 to
0.43 mA, most of it in the replicas. The stage is still at most four devices high, and the copy's
branches are those of the sense replicas with the copy finger as the last device.

The load's size was chosen with a scratch DC sweep (not kept) of one PMOS against the laser model
at 1.83 and 6.17 mA, with the well swept from 1.2 to 3.6 V at each corner. For each width and
length the well that balances the two level errors and the error left at that well were read.
The laser's level rises 309 mV over that range (about 71 ohm) at every corner, because its junction
is pinned at 27 C, while the load's slope follows the corner. At 440 x 0.8 um the balanced well
(drawn in the sweep as 55 um fingers) runs from 1.83 V (ss_cold) to 2.58 V (ff_hot) and the
error left is within 15 mV. Narrower or
longer loads need a well below the dummy node at ss_cold. Wider or shorter ones need more than
about 2.75 V at ff_hot, which the amplifier cannot give at 3.0 V. The error left is the load's own
temperature coefficient (its slope is shallower than the laser's cold and steeper hot), which no
single size removes.

### Levels, stability and start-up

dummy_loop_dc holds the gate lines static at codes 10 and 10, forced one and then forced zero, and
compares each dummy level with OUT at the same current. The laser's level depends on its current
alone, so OUT of the other state is the laser's level at the dummy's current. In a forced state the
loop matches the copy at the laser's current, and the dummy's error at the other current is the
whole slope difference. With data the loop balances the two, so each error is about half of it.
Figures are from the schematic at commit 9e27bfb. The supply crossings are ff_hot at 3.0 V and
ss_cold at 3.6 V.

| Corner | Well, one / zero (V) | Dummy at 1.83 mA, forced one (mV) | Dummy at 6.17 mA, forced zero (mV) | Copy against OUT (mV) | Well above the dummy node (V) | Loop power (mW) |
|---|---|---|---|---|---|---|
| tt | 2.151 / 2.095 | +10.1 | -11.3 | -0.3 | 0.61 | 1.06 to 1.42 |
| ss_cold | 1.890 / 1.749 | +27.6 | -30.7 | -0.7 | 0.28 | 0.97 to 1.29 |
| ss_hot | 2.020 / 2.156 | -27.0 | +26.2 | -1.4 | 0.63 | 0.97 to 1.29 |
| ff_cold | 2.347 / 2.191 | +28.6 | -29.3 | +0.5 | 0.72 | 1.16 to 1.55 |
| ff_hot | 2.507 / 2.651 | -25.2 | +25.7 | -0.7 | 1.13 | 1.16 to 1.55 |
| ff_hot, 3.0 V | 2.492 / 2.634 | -27.7 | +22.7 | -3.6 | 1.11 | 0.97 to 1.29 |
| ss_cold, 3.6 V | 1.900 / 1.758 | +29.5 | -29.0 | +1.5 | 0.29 | 1.16 to 1.56 |

Before the loop, with the 280 x 0.5 um load on the VDDA well, the dummy node sat 75 mV above the
laser's level at 1.83 mA and 29 mV above it at 6.17 mA (a scratch copy of prbs with the inner
nodes saved, ff_cold with vcm 1.4, commit bc3fdec). The amplifier's
devices keep at least 0.11 V of VDS above VDSAT (ff_hot at 3.0 V, forced zero), and the well's
headroom to VDDA is at least 0.37 V there. Over 8 mismatch samples at ss_cold the copy's error
against OUT has a sigma of 3.0 mV (-8.5 to +1.7 mV), mostly the amplifier's offset, and the
dummy's errors a sigma of 3.5 and 4.4 mV (dummy_loop_dc with samples).

dummy_loop_ac breaks the loop at the amplifier's filtered copy input with a 1 F capacitor from an
AC source, and takes the filter's own gain from a second run driven by a test current into copy,
as sense_loop does. It covers codes 10 and 15, forced one and forced zero.

| Corner | Phase margin, worst state (deg) | Unity gain (kHz) | DC loop gain, least (dB) |
|---|---|---|---|
| tt | 84.8 | 410 to 464 | 34.6 |
| ss_cold | 84.2 | 408 to 458 | 35.4 |
| ss_hot | 85.5 | 292 to 350 | 33.2 |
| ff_cold | 84.6 | 521 to 568 | 34.7 |
| ff_hot | 85.7 | 376 to 436 | 32.7 |
| ff_hot, 3.0 V | 86.6 | 359 to 418 | 24.8 |
| ss_cold, 3.6 V | 84.0 | 422 to 474 | 36.1 |

dummy_loop_startup ramps VDDA and IREF from 0 over 1 us with the lines forced one from the ramp,
and changes to forced zero at 6 us. The well settles within 5 mV 2.7 to 4.0 us after VDDA reaches
90%, and within 1.0 to 1.45 us of the change of state. The source junction of the load is never
forward biased by more than 0.28 V (ss_cold at 3.6 V). At tt this happens about 0.3 us into the
ramp, with VDDA below 1 V, before the well hold of the entry below has turned on.

### Channel

prbs on the schematic output stage at commit 9e27bfb against the same runs on commit bc3fdec (the
channel before the loop), with the present decision stage:

| Corner | vcm (V) | Circuit | tr (ps) | tf (ps) | Asymmetry (%) | Overshoot (%) | Least junction (mA) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | before | 123.66 | 134.50 | 8.40 | 7.76 | 1.619 |
| tt | 1.2 | loop | 133.31 | 130.34 | 2.26 | 4.37 | 1.608 |
| ss_cold | 1.4 | before | 138.38 | 132.33 | 4.47 | 10.16 | 1.416 |
| ss_cold | 1.4 | loop | 139.99 | 132.81 | 5.26 | 5.98 | 1.439 |
| ss_hot | 1.0 | before | 178.96 | 157.92 | 12.50 | 7.51 | 1.287 |
| ss_hot | 1.0 | loop | 177.08 | 158.74 | 10.92 | 6.18 | 1.358 |
| ff_cold | 1.4 | before | 116.84 | 123.92 | 5.88 | 6.25 | 1.822 |
| ff_cold | 1.4 | loop | 127.63 | 119.18 | 6.84 | 3.39 | 1.826 |
| ff_hot | 1.0 | before | 146.28 | 134.55 | 8.36 | 3.94 | 1.547 |
| ff_hot | 1.0 | loop | 144.07 | 135.57 | 6.08 | 4.28 | 1.739 |
| ff_hot, 3.0 V | 1.4 | before | 171.83 | 139.26 | 20.94 | 2.43 | 1.396 |
| ff_hot, 3.0 V | 1.4 | loop | 148.31 | 144.09 | 2.88 | 3.75 | 1.619 |
| ss_cold, 3.6 V | 1.4 | before | 109.98 | 133.52 | 19.34 | 16.70 | 1.663 |
| ss_cold, 3.6 V | 1.4 | loop | 122.33 | 122.74 | 0.34 | 5.14 | 1.509 |

Every run has 0 bit errors. The loop brings both supply crossings, the cases where the dummy node
and the laser parted most, from 20.9 and 19.3% to 2.9 and 0.3%, and lowers the overshoot at
every corner but ff_hot (both supplies). At ff_cold the fall is 4.7 ps faster, because pull_src no longer moves
at the fall, but the rise is 10.8 ps slower, because the old dummy's high level had pushed its
extra charge into OUT at each rise. The least junction current at ss_cold and ss_hot is below the
project's 1.5 mA on this schematic stage with or without the loop, and at ss_cold with 3.6 V the
loop lowers it from 1.663 to 1.509 mA. The loop adds 1.3 to 1.6 mW.

On the extracted output stage (prbs, commit 9e27bfb) the loop gives the following. The last
column is the asymmetry before the loop on the extracted stage, from the datasheet (commit
716c7c3, worse of vcm 1.0 and 1.4) and for the crossings from the entry on them in Optical edges
of the channel (commit f0d6497).

| Corner | vcm (V) | tr (ps) | tf (ps) | Asymmetry (%) | Overshoot (%) | Least junction (mA) | Asymmetry before (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | 161.09 | 144.89 | 10.59 | 4.00 | 1.829 | 2.9 |
| ss_cold | 1.4 | 176.72 | 145.49 | 19.39 | 5.39 | 1.577 | 7.7 |
| ss_hot | 1.0 | 211.77 | 176.89 | 17.95 | 5.83 | 1.567 | 16.2 |
| ss_hot | 1.4 | 209.86 | 177.44 | 16.74 | 5.80 | 1.567 | 16.2 |
| ff_cold | 1.4 | 144.73 | 142.42 | 1.61 | 3.35 | 1.827 | 9.1 |
| ff_hot | 1.0 | 168.57 | 150.02 | 11.64 | 3.64 | 1.828 | 10.8 |
| ff_hot, 3.0 V | 1.4 | 177.02 | 163.25 | 8.09 | 3.26 | 1.825 | 22.7 |
| ss_cold, 3.6 V | 1.4 | 146.81 | 139.01 | 5.45 | 5.31 | 1.826 | 18.7 |

Every run has 0 bit errors. Both crossings now meet the asymmetry row, and ff_cold improves, but
the rise is now the slow edge at tt, ss_cold and ss_hot, and ss_cold (19.4%) sits just under the
20% row. The old load's high level lay above OUT's (by 29 mV at ff_cold in the scratch run
above), so the push node fell at every rise and gave its charge to OUT. prbs starts the loop from
a forced zero (entry below), where the load's high level at ss_cold sits 31 mV below OUT's
(dummy_loop_dc), so the push node now rises at every rise and takes charge from OUT. With the
loop settled on data that step would be about halved, but no run shows it.

- **Amplifier tail in triode at forced zero.** With a 10 x 2 um pair on a 1 x 4 um tail, OUT and the
  copy at 1.19 V left the tail 0.07 to 0.08 V into triode (dummy_loop_dc, tt and ss_cold). The pair
  is now 20 x 1 um and the tail 5 x 2 um, which leaves 0.17 V at ss_cold.
- **Load junction forward biased at power-up.** The amplifier has no current until vbp is up, and
  then slews the well at about 1.4 V/us. The well stayed near 0 V while the standing source lifted
  the dummy node to 1 V, and the load's source junction was about 0.6 V forward biased
  (dummy_loop_startup, tt). A PMOS now holds the well at VDDA until a 0.4 uA current from vbp has
  charged a 0.3 pF capacitor, about 1 us after the bias arrives, and the amplifier then brings the
  well down from above. A first hold that released the well as soon as vbp arrived still gave
  0.57 V. Note that the capacitor is discharged only through the PMOS's drain junction when
  VDDA falls, so a very short supply dip leaves the hold released.
- **Undershoot after the fall once the levels matched.** The pull hold capacitor sat behind a
  150 ohm snubber, so that pull_src's level step between a one and a zero came back to OUT as a
  slow tail instead of at once. With the loop that step is gone (pull_src moves by 1 mV between a
  one and a zero against 71 mV before, prbs at ff_cold), and what is left of the fall is the
  undershoot after the last pull line edge, which the snubber no longer held. The least junction
  current was 1.21 mA at ss_hot (vcm 1.0) and 1.58 mA at ff_cold (vcm 1.4) with the snubber, 1.28
  and 1.68 mA with 50 ohm, 1.33 and 1.78 mA with 15 ohm and 1.36 and 1.83 mA with the capacitor
  tied straight to pull_src (prbs on the schematic, commit 6ff3883 with the snubber changed). The
  snubber is removed.
- **prbs does not show the loop settled with data.** The bench starts from the operating point of
  its first bit, a forced state, so the loop starts matched at one current. Its time constant is
  0.3 to 0.5 us, and in the 226 ns of prbs the well moved about 25 mV at ff_cold (a scratch copy
  of prbs with the inner nodes saved). The prbs figures above are therefore taken with the levels
  of a forced state, up to 30 mV apart at one current. prbs_settled does not help, because its
  inputs idle at zero differential for the 1.2 us. A bench that runs data long enough for the loop
  has not been written.
- **Slow rise at ss_cold on the extracted stage.** A narrower load has a steeper slope, which lifts
  its high level against OUT's at the cold corners and lowers it at the hot ones. A load of
  400 x 0.8 um (twenty 20 um fingers, with a 20 um copy finger) gave 171.24 and 147.92 ps (14.6%)
  at ss_cold with vcm 1.4 and 210.77 and 175.46 ps (18.3%) at ss_hot with vcm 1.0 (prbs,
  extracted, a scratch copy of commit d1767d7), against 19.4% and 17.9% at 440 um, with least
  junction currents of 1.635 and 1.535 mA. Its balanced levels would leave up to about 22 mV of
  error at the hot corners (the sizing sweep above), so the 440 um load is kept.
- **Well ripple from the dummy node.** With data the well moves by about 43 mV with each level of
  the dummy node, through the load's junction and channel capacitance (ff_cold, same scratch run).
  This steepens the load's effective swing and flattens the copy's by a few mV. It is not
  corrected. A larger well capacitor would reduce it at the cost of a slower loop.
- **Push replica cascode at codes 15.** At ss_hot with codes 15 and 15, the copy's push cascode is
  0.095 V into triode in a one, as is the output stage's own push cascode (0.090 V, output_codes15).
  Every other device of the loop keeps at least 0.105 V at every corner at codes 15.

Driving the load's gate instead of its well was not tried. With the gate on VPN (-0.4 V) the load
already sits too high at the slow corners, so lowering it further would need a control voltage
below VPN, which no circuit on VDDA and VSS can give.

## Output stage layout

`make layout` draws the output stage in Magic from the kit's device generators and writes
build/gds/sublume_output.gds. Every unit is one kit device of two fingers sharing a drain, at the
sizes of the schematic. From the top, the rows are the bias shares of both standing sources, their
modulation shares, the push tail, the push cascode and the standing source cascodes, all in one
n-well at vdda. The dummy load is below them in its own n-well on load_well, which the dummy load
loop drives through a port on a met3 trunk, and the push pair below that in its own n-well on
push_src. The pull pair, pull cascode and pull tail sit inside an outer p-tap ring on vss. The pairs and
standing sources are placed ABBA, and every row has its own tap ring and one dummy unit at each
end, whose gate, source and drain are shorted to the ring. Horizontal met2 straps collect each net
along a row and vertical met3 trunks join the rows. The OUT and dummy trunks, their straps and
their neutralising caps are mirrored about the centre of the rows. Metal is at least 1 um wide
for each mA it carries at codes 15.

- **Finger width across the mirror.** A trial netlist drawn with 40 um source fingers, while the
  bias block's diodes and the sense replica kept 10 um fingers, put the two sides of each mirror
  in different width bins of the kit's models. The zero level fell from 0.154 to 0.140 mW and the
  least junction current from 1.77 to 1.61 mA (prbs at ss_cold with vcm 1.4, working copy of
  commit 93fdbca). Every finger of the bias, sense and output mirrors is now 80 um wide, 88 um in
  the pull tails, so the drawn fingers mirror the references in one bin.
- **Simulation time of the drawn stage.** Each drawn finger becomes one simulated transistor, and
  with 10 um fingers the stage would have about 1300. prbs at ss_cold with vcm 1.4 took 96 s on
  the schematic, 113 s with the stage expanded into 95 fingers and 257 s with 409 fingers (5 ps
  step, working copies of commit 93fdbca). The stage is now drawn with about 260 fingers, and the
  prbs benches take a largest step of 10 ps, which moved the rise by 0.13 ps and the fall by
  0.67 ps against 5 ps (146.55 and 141.47 ps, ss_cold, vcm 1.4) in 48 s instead of 96 s.
- **Diffusion too far from a tap.** With a tap ring around each row only, the middle of every
  80 and 88 um finger was about 40 um from a tap. Magic's rules found 285 p-diffusion points more
  than 15 um from an n-tap (LU.3) and 30 n-diffusion points more than 15 um from a p-tap (LU.2)
  (`signoff run signoff/sublume_core.toml --only drc`). Tap columns now cross each ring between
  the ABBA groups, and between groups of two to five units in the other rows. KLayout and Magic
  report no violation.
- **Large well on push_src.** The push pair's ring first had the width of the widest rows
  (136 um), and its n-well put 650 fF between push_src and vss in the extraction. A ring sized to
  the row (70 um) gives 385 fF, and push_src carries 749 instead of 1026 fF of wiring and well
  capacitance.
- **Long OUT and dummy straps.** The OUT and dummy trunks first ran outside the rings at 88 um
  from the centre, so the straps of the narrow cascode and pair rows reached 60 to 70 um past
  their units. With the trunks and the neutralising caps 40 um from the centre, OUT carries 317
  instead of 344 fF of wiring and the dummy node 435 instead of 483 fF, and the optical edges are
  about 2 ps faster (prbs at ss_hot, vcm 1.0, commits b6f360e and a872a93).
- **Slower edges on the extracted stage (not fixed).** The largest share of the extracted
  capacitance on OUT is 80 fF to sl_mid, between the interleaved finger columns of the cascode
  row. The rest comes from the pull and push pairs, the trunks and the straps. Against the laser's
  0.24 pF and its 0.1 pF pad, this slows the optical rise by 28 to 35 ps and the fall by about
  20 ps (prbs, schematic at commit 97bd5a6, extracted layout at commit a872a93). The edge
  asymmetry at ss_hot is 19.7% against the specification's 20%, so the balance of the push and
  pull edges must be revisited once every corner has run on the extracted netlist. At ss_hot with
  vcm 1.0 the junction floor misses on the schematic (1.492 mA) and holds on the extracted
  netlist. The slicer offset, set before the output stage, misses on both at ss_cold with vcm 1.4
  (11.44 and 11.42 mV), and on the extracted netlist it reads 10.17 mV at ss_hot with vcm 1.4
  and 10.35 mV at ss_cold with vcm 1.0.

- **Fall tail at ff_cold on the extracted stage (open after three attempts).** The whole run on
  the extracted stage (signoff run, commit f7c8262) misses the edge asymmetry at ff_cold, where
  the fall takes 254 ps against a 143 ps rise (56.0% at vcm 1.4, 55.5% at vcm 1.0). The light
  falls quickly to about a fifth of the swing and then settles for half a nanosecond, just above
  the 10% point. The cause is the pull common-source node. Its level follows the drain of the
  switch that is on, and at ff_cold the dummy node in a one sits 82 mV above OUT in a zero
  (output_tran with pull_src, push_src and the dummy node measured, schematic), so pull_src
  must fall 78 mV at each fall. Its hold capacitor, now with 0.28 pF of extracted wiring and
  well beside it, then feeds the pull tail and the laser-side switch draws that much less from
  OUT. The push node works the other way at a rise. Where it must fall, as at ss_hot, its charge
  speeds the rise. Three attempts were made, each with prbs on the extracted stage at ff_cold
  (vcm 1.4) and ss_hot (vcm 1.0).
  1. Pull hold capacitor of 20 and 18 um instead of 22 um. At 20 um the fall still took 239 ps at
     ff_cold (50.2%) and ss_hot read 20.4%. At 18 um ff_cold was clean (143.5 and 141.9 ps,
     1.1%) but ss_hot missed the asymmetry (222.6 and 169.7 ps, 27.0%) and the junction floor
     (1.460 mA), because the smaller capacitor lets the gate edges' charge pull the laser below
     its zero level after each fall.
  2. A wider dummy load, to bring its low level down to OUT's. At 340 um (85 um units) ff_cold
     read 21.9% and ss_hot 27.6%, and at 400 um 16.1% and 33.8%, because the wider load also
     lowers its high level, so the push node rises at each rise and slows it at ss_hot.
  3. A dummy load whose levels follow the laser's at every corner. With the well on its own
     source (280 um), the levels fell by 0.4 V, and narrower loads that lift them back swing 0.6
     to 0.8 V against the laser's 0.31 V. With the well on push_src (180 um) the low level sat
     5 mV above OUT's at ss_cold but 177 mV below at ff_hot. The laser model has no
     temperature or process dependence, while the load's low level moves by 120 to 180 mV between the
     corners, and the well at vdda cancels part of that because the fast corners run at 3.6 V.
     No PMOS load tried tracks the laser better than the drawn one (schematic levels,
     output_tran with the three nodes saved, every corner).
  The stage is kept as drawn, with the 22 um pull capacitor and the 280 um load. A real fix
  needs the common-source levels to stop depending on the state, for example a dummy load
  that is regulated to OUT's levels, or pull switches that stay in saturation, and it is open.
  The regulated load is now built (Dummy load loop).

| Corner | vcm (V) | Netlist | tr (ps) | tf (ps) | Asymmetry (%) | Overshoot (%) | Least junction (mA) | Eye (UI) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.4 | schematic | 128.97 | 138.54 | 7.15 | 7.30 | 1.826 | 0.948 |
| tt | 1.4 | extracted | 156.86 | 158.79 | 1.22 | 5.76 | 1.828 | 0.975 |
| ss_cold | 1.4 | schematic | 142.39 | 137.04 | 3.83 | 9.78 | 1.714 | 0.941 |
| ss_cold | 1.4 | extracted | 171.89 | 156.54 | 9.34 | 8.06 | 1.819 | 0.945 |
| ss_hot | 1.0 | schematic | 181.55 | 157.68 | 14.07 | 7.26 | 1.492 | 0.909 |
| ss_hot | 1.0 | extracted | 216.09 | 177.29 | 19.73 | 6.78 | 1.689 | 0.918 |
| ss_hot | 1.4 | extracted | 215.03 | 177.14 | 19.32 | 6.77 | 1.690 | 0.918 |
| ss_cold | 1.0 | extracted | 171.69 | 156.87 | 9.03 | 8.06 | 1.819 | 0.945 |
| ff_hot | 1.4 | extracted | 173.57 | 151.64 | 13.49 | 3.53 | 1.826 | 0.962 |

- **Pull hold capacitor behind a snubber resistor, with later pull predrivers.** Plots
  of prbs on the extracted stage at ff_cold show that the tail after each fall lasts about 1.5 ns,
  with pull_src and the hold capacitor falling 78 mV together. The capacitor follows OUT's final
  settling through the conducting switch, so the fix has to keep it from following OUT while it
  still takes the gate-edge charge. output_tran now prints the common-source steps and the dummy
  node's offsets from OUT (pull_src_step_mv, push_src_step_mv, dummy_low_offset_mv,
  dummy_high_offset_mv). At ff_cold they read 78, -24, 82 and 33 mV, at ss_cold with 3.6 V 183,
  -107, 193 and 157 mV, and at ff_hot with 3.0 V -71, 60, -79 and -82 mV (schematic). Three
  attempts were made after those of the entry above.
  1. A res_generic_po resistor between pull_src and its 22 um capacitor, with the decision stage
     unchanged (prbs, extracted, ff_cold with vcm 1.4 and ss_hot with vcm 1.0). At 30 ohm the
     capacitor still followed OUT (54.3% and 21.9%). At 150 ohm ff_cold read 144.5 and 141.2 ps
     (2.3%), but ss_hot read 222.3 and 171.9 ps (25.6%) with a junction floor of 1.522 mA, and at
     300 ohm 3.9%, 26.6% and 1.482 mA. The figures at 150 and 300 ohm come from the drawn
     30 ohm netlist with the resistor's length changed. ss_hot is limited by a foot on the rise,
     where the pull pair lets go of OUT before the push pair takes over.
  2. Cascodes between the pull switches and OUT and the dummy node, so that the switch drains no
     longer follow OUT (output_tran, schematic, ideal 2.1 V cascode gate). The pull_src step fell
     from 78 to 8 mV at ff_cold, but the switch drain node now lags at every rise and the 6 um
     pull neutralising capacitors no longer balance it. ff_cold read 161.7 and 130.1 ps (21.6%)
     and ss_hot 157.2 and 127.3 ps (21.0%). With 5 um capacitors ff_cold read 135.8 and 238.5 ps.
     The cascodes would also need their own bias line and 20 more units, so they were not drawn.
  3. A lower high level on the pull lines, so that the pull switches stay in saturation
     (output_tran, schematic, ideal gate edges). At 2.3 V the pull_src step fell to 20 mV at
     ff_cold, but the rise became the fast edge (89.8 and 135.8 ps, 40.7%), and at 2.0 V pull_src
     sat at 0.62 V at ss_hot and ss_cold. The pull neutralising capacitors would have to be
     re-sized with the decision stage, so this was not taken further.

  The 150 ohm resistor of attempt 1 together with 12 um pull predriver NMOS devices (instead of
  12.5 um) in the decision stage holds every corner. The later pull predrivers remove the foot on
  the rise at ss_hot and slow the fall a little everywhere. Note that at ff_cold a short shelf
  remains after each fall at about 9% of the swing, just under the 10% point, so the margin there
  is small. At ff_hot with 3.0 V the rise still misses, because the push node must rise 60 mV at
  every rise there, and the push hold capacitor and the 0.75 pF of well and wiring on push_src
  feed that from the push current. A second 150 ohm resistor in front of the push hold capacitor
  brings ff_hot with 3.0 V to 8.5% and ss_hot with vcm 1.0 to 8.7% (1.530 mA), but makes the rise
  the fast edge at ff_cold (123.7 and 155.9 ps, 23.1% with vcm 1.4), at tt (15.6%) and at ss_cold
  with 3.6 V (28.6%), so it is not used (resistor added to the extracted netlist). The resistor
  must land together with the 12 um predrivers, because the resistor alone moves the miss from
  ff_cold to ss_hot. The figures are from prbs on the extracted stage with the resistor drawn, and
  a copy of the decision stage with the 12 um predrivers. Both have landed. dctest at tt with the resistor reads
  308.14 uA forced one and 91.32 uA forced zero, and imod at tt reads 4.3365 mA. The resistor is
  drawn beside the pull_src trunk, and the core configuration passes DRC, LVS and core_edges with
  it (150.51 ps at worst, ff_hot).

| Corner | vcm (V) | VDDA (V) | tr (ps) | tf (ps) | Asymmetry (%) | Overshoot (%) | Least junction (mA) | Eye (UI) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 3.3 | 150.87 | 154.49 | 2.37 | 6.00 | 1.827 | 0.971 |
| ff_cold | 1.4 | 3.6 | 135.84 | 151.53 | 10.92 | 4.65 | 1.824 | 0.972 |
| ff_cold | 1.0 | 3.6 | 136.71 | 151.50 | 10.26 | 4.66 | 1.824 | 0.972 |
| ss_hot | 1.0 | 3.0 | 211.54 | 178.28 | 17.06 | 6.73 | 1.550 | 0.916 |
| ss_hot | 1.4 | 3.0 | 210.68 | 178.44 | 16.57 | 6.72 | 1.552 | 0.916 |
| ss_cold | 1.4 | 3.0 | 167.42 | 150.52 | 10.63 | 8.28 | 1.701 | 0.943 |
| ff_hot | 1.4 | 3.6 | 164.31 | 153.51 | 6.80 | 3.52 | 1.825 | 0.968 |
| ss_cold | 1.4 | 3.6 | 129.34 | 155.88 | 18.61 | 14.29 | 1.831 | 0.948 |
| ff_hot | 1.4 | 3.0 | 195.48 | 156.27 | 22.30 | 1.75 | 1.646 | 0.944 |

  Against the stage as drawn (commit f7c8262), the fall at ff_cold with vcm 1.4 goes from 254.1 to
  151.5 ps, the crossing at ss_cold with 3.6 V from 94.1% to 18.6%, and the crossing at ff_hot
  with 3.0 V from 32.6% to 22.3%. The typical rise is 150.87 ps against the 157.25 ps that
  rise_typical holds, 4% faster. Every run has 0 bit errors. With the receiver of attempt 6 of the slicer
  offset entry as well, the signoff run at commit 716c7c3 reads asymmetries of 1.4 to 16.2% over
  the corners (worst at ss_hot with vcm 1.0, 210.6 and 178.9 ps) with a least junction current of
  1.557 mA, and the crossings at ss_cold with 3.6 V and at ff_hot with 3.0 V read 18.7% and 22.7%
  (prbs, commit f0d6497, the same circuits).

- **Simulation time at the limit.** Every drawn finger is one transistor in the extracted netlist,
  so the output stage goes from 21 instances (with m) to 300, 40 of them end dummies. prbs at
  ss_cold with vcm 1.4 spent 106 s in ngspice on the extracted netlist of commit a872a93, against
  the 2.5 CPU minutes (150 s) of design review R6. The same transistors took 127 and 160 s in
  earlier runs while other simulations shared the machine, so the margin is small. Magic's
  extraction adds about 30 s once per run. The first layout's deck with its 40 shorted dummies
  taken out ran in 103 s on one pinned core, against 160 s with them, but the dummies stay because
  the matching needs them.

## Output core bench

The core bench judges the drawn output stage alone. Its gate lines come from the bench's own
drivers of kit devices and its bias lines from the channel's bias block, included as a fixture.

- **Row judged on the schematic.** With the receiver, decision stage, bias block and sense
  replica listed as cells of the core configuration with no layout, signoff judged core_edges on
  the schematic only ("sublume_bias, sublume_rx, sublume_decision, sublume_sense has no layout
  yet; met on the schematic"), because a row is judged on extracted netlists alone. Those blocks
  are now left out of the configuration. A block that is not a cell can still be included by the
  deck, and signoff then copies its schematic into the run and only notes the count of kit
  devices that are in no layout. The bias block is included that way. The sense block could not be, because ngspice stops on its level-shift
  resistor ("unknown parameter (vss)" on Rshift, core at tt), which is written as an R element
  on the kit's res_high_po subcircuit and works only where signoff reads the block as a cell.
  The receiver and decision stage were left out in favour of the bench's own drivers.
- **Skewed bench drivers.** The first buffers had a 3 um input NMOS, and the complement lines
  led the true lines by 55 ps against the channel's 30 ps on the push pair. The light rose in
  82.63 ps and fell in 186.91 ps (asymmetry 77.4%, core at tt). A 3.7 um input NMOS delays the
  buffer's rising output against its falling one, as in the channel, which brings the lags within
  2 ps of the channel's and gives 146.67 and 154.86 ps (core at tt, commit ab190ca).

## Level shifter and VCCD detector

- **Unbuffered latch outputs were slow.** Loaded directly with 20 fF, the latch gave 1.2 ns at tt
  through its weak PMOS loads. VDDA inverters now buffer both latch nodes (worst 1.47 ns, ss_hot
  at 3.6 V, ls_delay).
- **Charge sharing during hold.** With the hold-enable NMOS below the input NMOS, an input toggling
  during hold pulsed out up to 2.3 V at ss_hot. The enable device now sits next to the latch node.
- **Hold asserted too slowly.** A 0.5 um hold device took over 1 ns to overpower the latch at
  ss_hot. It is now 1 um wide.
- **Trip point of vccd_ok too low.** The first rising trip points were 1.01 to 1.14 V. A longer
  source degeneration resistor (res_high_po, 0.35 by 70 um, about 70 kohm and 64 to 77 kohm over
  the corners) gives 1.14 to 1.37 V (vccd_ok_trip, every corner). An earlier comment had put it at
  400 kohm.
- **Codes live while VDDA rises after VCCD.** With VCCD up first, vccd_ok released hold as soon
  as VDDA could drive it, so the codes were on while VDDA, the bias lines and the decision stage
  were still coming up. The junction current reached 9.44 mA during the ramp and 7.00 mA when the
  decision stage resolved its idle state, against a settled one of 6.16 mA (startup_vccd_first, tt,
  commit 22efd26). The second peak was 10.50 mA at ss_cold, 9.85 mA at ss_hot, 7.28 mA at ff_cold
  and 7.05 mA at ff_hot. A VDDA power-on hold (sublume_por) now keeps the level shifters held until
  VDDA is above a level detector's trip point and an RC delay after it has elapsed. The detector is
  the vccd_ok sensing stage on a res_high_po divider of VDDA, with the hysteresis from a switched
  divider segment. The delay is a 750 kohm res_high_po charging a 1 pF MIM capacitor through a
  PMOS switch, started by the detector and cleared at once when it falls, so a slow ramp cannot
  release early. The spike during the ramp is gone (at most 0.05 mA).

  The release itself still upset the channel. Switching the DAC bits on kicks IREF through the DAC
  gates, so every mirror of IREF moves at once, the receiver's tail among them. The receiver's
  common mode then stepped by up to 0.27 V, both slicers saw it through the coupling capacitors,
  and with idle inputs both chains took the same state. With both push gates high the push pair
  is off on both sides, push_src charges towards VDDA, and it empties into OUT at the next edge.
  Note that the peak is a spike under a nanosecond wide, and a largest step of 1 ns read
  8.41 mA where 0.2 ns reads 10.74 mA (ss_hot), so the bench now takes 0.2 ns. Six attempts were
  made, each with startup_vccd_first at ss_hot first.
  1. One hold for the level shifters and the bias block: 13.63 mA at tt and 13.52 mA at ff_cold
     (1 ns step, commit ea2a6f9 with the common hold).
  2. The bias block on the vccd_ok hold alone, so that only the codes wait for VDDA: 6.84 to
     8.41 mA over the corners with a 1 ns step (commit ea2a6f9), 10.74 mA at ss_hot with 0.2 ns.
  3. The modulation DAC switched off below its cascode, with its gates left on IREF, instead of
     grounding its 2 pF gate line: 7.22 mA at ss_hot. The common-mode step remained, because the
     bit switches themselves kick IREF.
  4. An RC filter (100 kohm) on the gates of the bias-line sinks: the common-mode step fell to
     60 mV, but it was still enough to flip both chains, and the peak was 12.25 mA (ss_hot).
  5. A quiet interval after each release, 0.3 to 0.5 us from a second timer, during which the
     decision stage is held at a forced zero: the release was clean, but leaving the forced zero
     for the idle one skewed the chains by 0.5 ns (the true chain is released by one decoding gate
     fewer), and the push pair was off on both sides for that time: 7.55 mA (ss_hot).
  6. The same quiet interval with a forced one, the idle state of the decision stage. Idle inputs
     then see no edge at its end, and the laser comes up to the one with the bias lines. Attempts
     3 and 4 were dropped and the bias block is as before.

  Attempt 6 is kept. The peak is 0.16 to 0.63% of the modulation amplitude above the settled one,
  and the laser, SENSE and vth settle 356 to 878 ns after VDDA reaches 90% (startup_vccd_first,
  every corner, 0.2 ns step, commit 716c7c3). The block draws 2.2 to 4.4 uA once released, on top
  of the 1.0 to 2.4 uA of vccd_ok. VDDA first and VCCD later settles as before, in 0 to 147 ns
  (startup, every corner), because the forced one of the quiet interval is the startup bench's
  own state.

  | Corner | Rising trip | Falling trip | Delay, 1 us ramp | Delay, 50 us ramp | Quiet interval | Static |
  |---|---|---|---|---|---|---|
  | tt | 2.52 V | 2.21 V | 429 ns | 450 ns | 388 ns | 3.16 uA |
  | ss_cold | 2.80 V | 2.47 V | 534 ns | 544 ns | 489 ns | 2.49 uA |
  | ss_hot | 2.73 V | 2.35 V | 565 ns | 577 ns | 512 ns | 2.24 uA |
  | ff_cold | 2.35 V | 2.08 V | 352 ns | 348 ns | 291 ns | 4.36 uA |
  | ff_hot | 2.25 V | 1.96 V | 375 ns | 371 ns | 308 ns | 3.87 uA |

  These figures are from por_trip at every corner (commit 716c7c3). The imod bench ramps its
  supplies from zero, so it now reads the forced states from 1.3 us, after the hold and the quiet
  interval (imod at ss_cold and ss_hot read 308.63 and 308.75 uA forced one, as before).

## Sequencer

- **$isunknown in Icarus 13.** It reported a known concatenation as unknown. The testbench uses a
  reduction XOR compared with 1'bx instead.
- **force is a reserved word.** The output port is written as the escaped identifier \force, which
  Icarus, Yosys and d_cosim accept.
- **Testbench run time with the channel model.** The model steps the laser every 0.5 ps, so 20
  tester events (21 us) took 206 s in Icarus, and the whole 600 events would have taken about an
  hour and a half. The testbench now sets the model's time step to 100 ps, because it checks only
  settled levels. The largest error was 0.3% of its window at both steps (12 events), and the
  whole bench runs in 33 s (seq_tb, model at commit 6d50bcb).
- **Failure times printed in femtoseconds.** The model's timescale of 1 ns / 1 fs sets the
  simulation precision, so %t gave femtoseconds under a "ps" label. The testbench sets
  $timeformat to picoseconds.

## Channel model

- **Levels at 0 mA until a control moved.** The level equations sat in an `always @*` block, which
  Icarus first runs on an input event. With the codes tied off from time zero the drive stayed at
  0 mA in normal mode until BIAS_ONLY changed (model mode test, against 1.83 mA). The levels are
  now continuous assignments, which are evaluated at time zero.
- **Levels still moving after a code or BIAS_ONLY change.** The first characterisation deck
  stepped through the forced and bias-only states in one transient, 10 ns a state. After
  BIAS_ONLY was set the laser current drifted from 1.83 to 2.1 mA and was still moving 10 ns
  later, and after the codes went from 10 to 5 it was still falling (characterisation deck, tt),
  because the bias lines carry several pF of gates. Each state is now its own operating point
  and a 3 ns transient (alterparam and reset in one ngspice run), and the bench stops if a level
  moves by more than 0.2% between the second and third nanosecond.
- **Edges that start before their gate line.** The laser current starts to move 34 ps before
  push_db crosses mid-rail on a rise and 55 ps before pull_db does on a fall (model bench, tt),
  because each switch turns on well away from mid-rail. An intra-assignment delay cannot be
  negative, so the model delays the bit once by the sum of the decision delay and the stage
  delay, and stops if that sum is negative.
- **Edge shape.** The drain currents of the laser-side push and pull switches, summed over the 20
  fingers of each in the extracted stage, showed each branch switching in about 40 ps, with the
  push branch overshooting to 2.75 mA and settling over 1 ns (a 36 ns run at tt, outside the
  bench). The 10-90% time of the current into the laser is about 150 ps, so it is set by the OUT
  node and not by the switches, and the edge time constants are fitted to the current into the
  laser. A first order fitted at 10 and 90% puts the 50% point 43 ps early on the rise and 47 ps
  early on the fall (model bench, tt), because the push pair turns on before the pull pair turns
  off and the real edge is S-shaped. The model also leaves out the 5% overshoot of the one, which
  settles over about 1 ns. The rise time reads 147.0 ps against 157.25 ps on the transistors.

## Benches

- **Simulation time.** imod read its currents from a transient with a largest step of 100 ps,
  although nothing moves faster than the supply ramps and the forced-data step, so each mismatch
  sample took about 6 CPU minutes and the 40 samples most of CI's CPU time. With a 1 ns step the
  40 samples at ss_cold (signoff sim, circuits of commit fb3cafb, against the same samples of a
  whole run at that commit) give the same figures to within 0.01% (sigma 0.02386 mA, SENSE 304.25 to
  313.72 uA in a one and 88.50 to 94.94 uA in a zero) in 24 CPU minutes instead of about 200.
  startup_vccd_first keeps its 0.2 ns step, because it looks for spikes under a nanosecond wide
  (Level shifter and VCCD detector), although 1 ns gave the same peak and 932.7 against 933.7 ns
  of settling at ss_cold, in 141 instead of 443 s. The prbs bench keeps
  its 10 ps step: at 20 ps the fall at ff_cold with vcm 1.4 read 86.43 against 82.17 ps and the
  least junction current 1.609 against 1.584 mA (signoff sim, same circuits), for only 1.4 times
  less time. ngspice's Sparse solver was 16% slower than KLU on the first 60 ns of that deck.

  Magic writes each of the output stage's 312 transistor fingers as its own instance, so the
  stage held 318 of the channel's 607 instances. Fingers with the same four nets, model and
  geometry are exactly parallel in a capacitance-only extraction. scripts/merge_fingers.tcl writes
  each such group as one instance with m set to the group's size, and with the kit's mult set to
  it too, so that the kit's mismatch (scaled by 1/sqrt(l w mult)) is that of the whole group. The
  35 instances keep every wiring capacitor, and signoff matches the merged netlist against the
  schematic. prbs at tt with vcm 1.2 took 224 instead of 382 CPU seconds, with the same figures
  (tr 91.95 ps, tf 100.96 against 100.97 ps, least junction current 1.6479 mA, power
  64.1286 mW, scratch runs of the CI's prbs deck at commit 983493f). KLU on the merged stage gave
  only 211 s and lost the operating point at 7 of 11 prbs cases (Transient operating point at the
  hot corners), so the channel keeps Sparse.
- **Negative VCCD-first overshoot.** A CI run failed on vccd_first_overshoot, because signoff
  fails a figure that meets a lone upper limit only by being negative. The row takes the peak
  junction current after the VDDA ramp against the one level at codes 10 and 10 (6.17 mA). With the
  inputs idle the channel now comes up squelched at the zero, so the peak stays about 52% of the
  swing below the one (startup_vccd_first, every corner) and the figure is negative by design. The
  bench now lists overshoot_pct in as_printed, so that signoff takes the figure as it is printed.
  The limit is unchanged.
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
  into OUT, which carries no standing current while VCCD is absent. The junction current peaked
  at 1.2 to 1.9 mA for well under a nanosecond (startup, every corner), while its mean from 1.2 to
  2 us was 0.3 uA (startup, ss_cold). With the smaller neutralising capacitors and the held
  common-source nodes the peak is 0.30 to 0.40 mA, below threshold (startup, every corner,
  commit 9b0f0b8). The startup bench prints both.
- **DAC sweep read before the bias lines settled.** Stepping both codes up from 0 in 200 ns
  windows read 0.05 uA at code 1 in bias only, and forced one below bias only at code 3
  (dac_sweep, tt). From code 0 every bias line is off, and the DAC's 18 uA at code 1 must slew
  several pF of gate capacitance by about a volt. The sweep now reads code 0 first, while the
  lines are still off from the supply ramp, and then steps down from 15. Forced one at code 15,
  entered from bias only at code 0, still read 0.13% high with 300 ns windows, so every window is
  500 ns. The trapezoidal rule also rang the laser's series inductance from step to step by about
  10 uA at 2 ns steps, so the bench uses Gear integration.
- **Slicer offset at the slow corners (met by the sixth attempt).** The mean of each slicer input
  against vth over the second pattern period read 14.9 mV at ss_cold with 1.4 V common mode
  (prbs), against the specification's 10 mV. It is the coupling capacitors still settling after
  the data starts. The inputs idle at zero differential, so the capacitors hold no charge against
  the data when the pattern begins, and the second period ends only 203 ns later, about one to two
  coupling time constants. The offset also depends on the pattern's start (11.8 mV on a zero,
  6.4 mV on a one at vcm 1.2, make r2-start).

  The settling was traced in a scratch copy of prbs at ss_cold with vcm 1.4 (extracted output
  stage, commit 22efd26), with 0 V sources in series with each coupling capacitor, each bias
  resistor and each slicer's gates. The figures are means over the second period.

  | Quantity | True input (sp) | Complement input (sn) |
  |---|---|---|
  | Offset against vth | 11.43 mV | -8.42 mV |
  | Current from the coupling capacitor | 79.6 nA | -57.1 nA |
  | Current into the bias resistor, toward vth | 74.6 nA | -54.7 nA |
  | Current into the slicer's gates | 3.0 nA | -1.4 nA |

  The resistor's mean current is its offset over its resistance, and the coupling capacitor
  supplies it, so the capacitor's charge is still moving. The gates' small share is the
  difference in their charge between the window's first and last bit, because the stimulus stops
  after two periods. vth moved by 0.04 mV peak to peak, so the resistor's far end is the vth that
  is measured. A largest step of 2 ps instead of 10 ps gave 11.439 against 11.434 mV, which rules
  out the numerics. With the pattern repeated ten times, the offset fell by a factor of 0.57 each
  period (11.43, 6.53, 3.73, 2.13 and 1.21 mV in periods two to six, 0.12 mV in the tenth). That
  is the decay of the 182 ns coupling time constant (rx_ac, ss_cold) over one period, so no DC
  path is left once the coupling has settled.

  A one-pole high-pass filter of 150 to 170 ns, fed with the receiver outputs of the same run,
  gives 11.2 to 11.4 mV on sp and -8.8 mV on sn. The differential part (9.9 mV here) is 2.1 to
  2.2% of the 442 mV per-side amplitude at the slicers. It comes from the pattern's extra one and
  from the coupling's response to the first period, and it stays between 2.0 and 2.2% for any time
  constant from 115 to 190 ns. An earlier estimate of 5 mV for this part had used half the
  amplitude. The common part (1.5 mV on both inputs) is the receiver's output common mode, which
  rises 3.4 mV when the data starts. The unbalanced pair's common source sits 12 mV lower than
  the balanced one's, which gives the tail more drain voltage and so more current. prbs_settled changes none of this, because its inputs
  also idle at zero differential. Its 9.7 mV at ss_hot with vcm 1.2 therefore agrees with the
  runs after 20 ns of idle.

  The offset thus grows with the swing at the slicers, and the coupling network cannot remove it
  while its time constant stays between 100 and 200 ns. At the slicers' crossing slope (4.4 mV/ps
  falling and 5.4 mV/ps rising at ss_cold) 10 mV moves a crossing by about 2 ps. Six attempts
  were made, the first three before the settling was traced.

  1. A receiver tail on its own low-density diode (see the receiver entry) removed most of the
     common-mode part: 11.5 mV at ss_cold with vcm 1.4, 10.4 mV with vcm 1.0, 10.2 and 9.4 mV at
     ss_hot, 8.6 to 9.0 mV at tt (8.8 mV with vcm 1.2, unchanged) and 6.4 to 6.7 mV at ff_hot
     (prbs). Kept.
  2. Input devices of 240 um instead of 120 um, for a lower VSG. The output swing grew with the
     gain, and the mean moved 17.0 mV between idle and data instead of 13.3 mV (DC operating
     points at ss_cold, vcm 1.4, with the old tail). Not kept.
  3. The tail diode at an eighth of the density, 40 um units: 11.3 mV at ss_cold with vcm 1.4
     (prbs). Not kept, because it gains 0.2 mV for a third more tail area.
  4. Tail units and their diode of 60 by 2 um instead of 30 by 1 um, at the same W/L. The
     common-mode step fell from 3.05 to 1.80 mV (operating points at ss_cold, vcm 1.4, with 0 and
     0.2 V of differential input), but the tail's current at ss_cold rose by 8%, the gain with it,
     and prbs read 11.00 mV (ss_cold, vcm 1.4). Not kept alone.
  5. The tail of attempt 4 with loads of 1.15 kohm (3.8 um long instead of 4.5 um): 9.88 mV
     (prbs, ss_cold, vcm 1.4). Not pursued, for the thin margin.
  6. The tail of attempt 4 with loads of 1.13 kohm (3.7 um). The gain falls to 3.14 to 4.23 and
     the bandwidth rises to 1.86 to 2.59 GHz (rx_ac, every corner, against 3.54 to 4.69 and 1.60
     to 2.21 GHz), so the slicers' crossing slope stays (5.16 and 4.64 mV/ps at ss_cold) while the
     amplitude falls to 397 mV. The coupling time constant stays 115 to 190 ns and the tail keeps
     0.31 V at ss_cold with vcm 1.4. rx_tran gives the same line edges (134.9 and 115.5 ps at
     ss_hot) and chain skews of at most 1.2 ps, and decision_force and dctest (tt) read as before.
     The row is met in every case of the table below, but the rise at ff_hot slows by 2.3 to
     2.6 ps and its asymmetry grows by 2.0 to 2.3 points, the rise at ff_cold slows by 1.4 ps, and
     the falls at the slow corners slow by 0.6 to 1.2 ps. Either half alone moves ff_hot the
     same way (asymmetry 16.3% with the tail, 16.0% with the loads, vcm 1.0), because both lower
     the swing there. Kept, together with the pull snubber and the 12 um pull predrivers of the
     output stage (Output stage layout), with which every edge row still holds.

  | Corner | vcm (V) | Offset (mV) | tr (ps) | tf (ps) | Asymmetry (%) |
  |---|---|---|---|---|---|
  | ss_cold | 1.4 | 11.42 / 9.72 | 171.89 / 168.38 | 156.54 / 157.76 | 9.34 / 6.51 |
  | ss_cold | 1.0 | 10.35 / 9.03 | 171.69 / 169.06 | 156.87 / 157.79 | 9.03 / 6.90 |
  | ss_hot | 1.4 | 10.17 / 8.68 | 215.03 / 213.19 | 177.14 / 178.23 | 19.32 / 17.86 |
  | ss_hot | 1.0 | 9.35 / 8.24 | 216.09 / 215.11 | 177.29 / 177.90 | 19.73 / 18.94 |
  | tt | 1.2 | 8.79 / 7.67 | 157.25 / 157.65 | 158.71 / 158.91 | 0.93 / 0.79 |
  | ff_cold | 1.4 | 7.18 / 6.23 | 142.96 / 144.38 | 254.11 / 253.56 | 55.99 / 54.87 |
  | ff_hot | 1.0 | 6.40 / 5.67 | 175.01 / 177.63 | 150.99 / 149.81 | 14.74 / 16.99 |
  | ff_hot | 1.4 | 6.69 / 5.86 | 173.57 / 175.92 | 151.64 / 150.63 | 13.49 / 15.49 |

  Each cell gives the figure before and with attempt 6, from prbs on the extracted output stage,
  one run each. The figures before come from commit 22efd26, except ss_hot with vcm 1.4 and
  ss_cold with vcm 1.0, which come from the signoff run at commit f7c8262 (the other cases of that
  run give the same figures at both commits). Every run has 0 bit errors.

  With the pull snubber and the 12 um pull predrivers as well, the signoff run at commit 716c7c3
  reads 9.73 and 9.04 mV at ss_cold (vcm 1.4 and 1.0), 8.70 and 8.24 mV at ss_hot, 7.54 to
  7.77 mV at tt, and 5.64 to 6.23 mV at the fast corners. Its edge asymmetry is at most 16.2%
  (ss_hot, vcm 1.0), and at ff_hot 10.8 and 9.2%. The margin at ss_cold is small (0.27 mV).
  The lower gain costs the 2.5 Gb/s stretch row, which gates nothing. prbs_fast at ff_cold reads
  0.031 UI with one bit error, against 0.320 UI with no error with the earlier receiver in a copy
  of commit 4f8f34c, and 0.03 to 0.48 UI over the corners (signoff run at commit 716c7c3).

  A receiver whose gain varies less across the corners would give the row more margin without the
  ff_hot change, because ss_cold sets the swing and ff_hot the least gain. Most of that spread is the
  load resistors' corner (high at ss_cold, low at ff_hot), so a tail current that follows the
  load resistance, as from a constant-gm reference, could hold the gain near 3.6 everywhere.
- **Operating point of the decision chain is marginal.** An 11.5 um pull predriver NMOS failed the
  operating point at ss_cold with 1.0 V common mode, while 11 um converges at all ten prbs runs.
- **Transient fallback for the operating point.** prbs at ss_cold (both common modes), prbs_fast
  at ss_cold and dctest at tt found their operating point only through ngspice's transient
  fallback, after gmin and source stepping failed. In an operating point alone, with nodesets
  taken from the fallback's solution and removed one group at a time, the receiver's tail node
  was found to be the one Newton cannot reach from 0 V: a current source into a pair of 120 um
  devices near weak inversion, whose wells sit on that node. A nodeset on the tail alone made
  every prbs case converge directly (ss_cold, ss_hot and ff_hot at vcm 1.0 and 1.4, tt at 1.0,
  1.2 and 1.4, ff_cold at 1.2). A nodeset on the bias lines alone had passed with the old
  receiver but failed at ss_cold with vcm 1.0 once the tail had its own diode. dctest, with the
  sequencer in d_cosim, still needed gmin stepping, which a nodeset on IREF and the output stage's
  three bias lines (vb_bias, vb_mod, vb_pull) removes. The prbs, prbs_fast and dctest benches now
  carry both nodesets, written relative to vdd and vcm.
  Options that only raise counts (itl1 500, gminsteps and srcsteps 100) did not help.
- **Start-up with VCCD first (found, not fixed here).** With VCCD up first, vccd_ok releases hold
  before VDDA starts (hold stays below 30 uV) and every level shifter follows VDDA with its code,
  so the codes are live while VDDA rises (startup_vccd_first, every corner). The channel settles
  265 to 502 ns after VDDA reaches 90% (tt 265, ss_cold 454, ss_hot 411, ff_cold 502, ff_hot
  377 ns), within the startup row's 1000 ns. The junction current peaks at 8.0 to 10.4 mA about
  150 to 310 ns after VDDA is up (9.3 mA at ff_hot with a 1 ns step, 11.9 mA with 0.2 ns). The
  cause is in the decision stage and the output stage. Both slicer inputs sit 20 to 80 mV below
  vth after the ramp, because the receiver's outputs rise with VDDA and the 1 pF coupling takes
  them along, so both chains hold the same state and all four gate lines are low (push pair both
  on, pull pair both off). When sp crosses the true slicer's threshold the true chain toggles a few
  times, and each time the two true lines (push_d, pull_d) swing 3.6 V while the complement lines
  stay at 0 V, so the neutralising capacitors' charge is not cancelled and OUT jumps from 1.42 to
  1.85 V (ff_hot, 0.2 ns step). Holding the codes at 0 until the coupling has settled after VDDA
  would hide it, but that is a power-on delay that vccd_ok does not have. With the output stage
  of commit 9b0f0b8 the peaks are 7.0 to 10.7 mA and the settling 227 to 456 ns
  (make supply-order), and the item stays open.
- **VCCD left open.** With VCCD tied to ground through 100 Mohm, VCCD floats to at most 0.18 V,
  hold stays at VDDA, and the junction current peaks at 1.2 to 1.9 mA for under a nanosecond, as
  in the startup bench, with a mean of 0.10 to 0.25 uA (startup_vccd_open, every corner).
