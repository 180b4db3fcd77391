Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand, and each finding below was shown with a failing case. No limit was eased
for any of them. The last column names the test or run that covers the case, and says what is
still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Forced zero at every corner. The zero level is the standing source less the pull tail, so
       2% errors in each add to 6.7% of 1.83 mA and SENSE misses its ±5% window.
     - high
     - The pull tail's NMOS diode is fed by a PMOS copy of the standing IMOD/2 share on the same
       cascode bias, and the pull tail and its replica are cascoded. Budget: IBIAS within 1.5%,
       share and pull within 0.5% of IMOD/2 of each other, each replica ratio within 0.5%.
     - The bias block bench (``make bias-corners``) prints the share, the pull tail and their
       difference at every corner. dctest runs at every corner in signoff. ``make crossings`` runs
       the block benches slow and cold at 3.6 V and fast and hot at 3.0 V, and ``make
       crossings-passives`` the channel with the passives against the transistors, where SENSE
       holds (307.4 to 308.8 uA and 91.1 to 91.5 uA), and so does every channel figure (commit
       4f8f34c).
   * - R2
     - prbs at ss_cold with the pattern running from t = 0. The coupling capacitors start 0.3 V
       away from the pattern mean and still hold 0.16 V at the second period.
     - high
     - The inputs sit at zero differential through the operating point and the first 20 ns. Every
       figure comes from the second pattern period, and the post script prints the slicer-input
       offset (at most 10 mV).
     - prbs prints offset_mv at every corner. ``make r2-start`` runs prbs at ss_cold with the
       pattern starting on a one and on a zero, and ``make r2-settle`` runs prbs at ss_hot after
       1.2 us of settling. The offset is the coupling still settling after the data starts, and
       it grows with the swing at the slicers. The receiver's gain was lowered at the slow
       corners, and the row now holds with 9.73 mV at worst (ss_cold, vcm 1.4, signoff run at
       commit 716c7c3).
   * - R3
     - The channel latency moves by over 100 ps across corners, so crossings at 0.97 and 0.03 UI
       read as a closed eye when folded from a fixed origin.
     - high
     - Each crossing is folded into [-UI/2, UI/2) around the circular mean of the crossing phases.
     - The eye tests in ``tests/test_eye.tcl``: a cluster on the UI boundary and one in the middle,
       in both orders, and empty, single-crossing and garbled input.
   * - R4
     - Codes 15 and 15, forced one, ss_cold. OUT rises to 1.79 V, the push stack leaves
       saturation, and the 1:20 replicas, held at 1.2 V, still report the programmed current.
     - medium
     - OUT is specified from 1.2 to 1.8 V. Tail overdrive, cascode overdrive and switch VDS add up
       to at most 0.9 V at nominal codes. A small amplifier and a PMOS pass device hold the
       replicas' drain at V(OUT), with its own stability row (sense_loop_margin).
     - ``make r4-codes15`` prints every output device's saturation margin and 20 x SENSE against
       the laser current at ss_cold. sense_loop runs at every corner in signoff.
   * - R5
     - VDDA up and VCCD at 0 V. The level shifters settle at random, and at worst the laser
       carries 9.26 mA until VCCD and the reset arrive.
     - medium
     - A VCCD-present detector (vccd_ok) holds every shifter output at 0 (codes 0, FORCE 0) while
       VCCD is below about 1.2 V, and the bias block turns the modulation off on hold itself. A
       VDDA power-on hold (sublume_por) also keeps the level shifters held until VDDA has passed
       its trip point and an RC delay, and after each release holds the decision stage at a
       forced zero for 0.3 to 0.5 us while the bias lines settle. The startup bench ramps VDDA
       first and VCCD 1 us later, and startup_vccd_first the reverse.
     - startup prints ipeak_vccd_off_ma and settle_ns at every corner. The project rows
       vccd_first_overshoot (at most 20% of the modulation amplitude above the settled one) and
       vccd_first_settle (at most 1000 ns) run startup_vccd_first at every corner, and por_trip
       prints the trip points, the delays and the static current. ``make supply-order`` also runs
       the channel with VCCD open at every corner.
   * - R6
     - Forty long runs at the 5-minute cap, plus mismatch, faults and the layout's checks, exceed
       240 core-minutes.
     - medium
     - A prbs run at ss_cold on the extracted netlist may take at most 2.5 CPU minutes. Circuit
       faults aim at rows that run at tt alone. The analog configuration runs at tt, ss_cold and
       ff_hot.
     - prbs at ss_cold on the extracted output stage takes 90 s of CPU on one thread (commit
       f7c8262), and the README keeps it with the wall time of both configurations' runs. The
       stage is drawn with 80 um source fingers, 300 transistors instead of about 1300, and the
       prbs benches take a 10 ps largest step. sublume_core.toml runs at tt, ss_cold and ff_hot.
   * - S1
     - test_en comes from the tester with no relation to the 50 MHz clock. An edge inside a
       clock's setup window, with test_en used directly, can leave no state active or raise FORCE a
       cycle before BIAS_ONLY.
     - medium
     - test_en passes its own two-flop synchroniser, and the state machine uses only the
       synchronised signal.
     - The sequencer testbench moves test_en and step to arbitrary clock phases, including the
       clock edge itself.

The first channel was reviewed in the same way once it ran. Its findings were shown by simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - prbs at every corner. The light overshoots the settled one by 55 to 72% of the modulation
       amplitude, and after every fall the junction current drops to about 0.1 mA, below the
       1.5 mA threshold, for about 0.5 ns.
     - high
     - The neutralising capacitors were several times the gate-drain charge that they cancel, and
       the gate edges kicked the pairs' common-source nodes by 0.3 to 0.4 V. The common-source
       nodes are held by MIM capacitors, the neutralising capacitors are 6 um on a side, and the
       pull predrivers balance the rise against the fall.
     - The overshoot (at most 20%) and junction_floor (at least 1.5 mA) rows on prbs at every
       corner and both common modes. ``make codes-corners`` runs codes 0 and 0 and codes 15 and
       15 at ss_cold and ff_hot. The drawn stage places the push, pull and
       standing source pairs ABBA with end dummies, wired mirrored to OUT and the dummy node. The
       pull hold capacitor sits behind a 150 ohm snubber, so that it no longer follows OUT's
       settling, and on the extracted netlist (signoff run at commit 716c7c3) the overshoot is at
       most 8.3%, the least junction current 1.557 mA and the edge asymmetry at most 16.2%. At
       the crossing of fast devices with 3.0 V and 85 C the asymmetry is 22.7%, listed as open
       after three attempts. Verification records give the extracted figures against the
       schematic's.
   * - M1
     - Forced zero at tt with local mismatch. SENSE has a sigma of 4.2% and 11 of 30 samples
       fall outside its ±5% window, because each replica and the pull reference is one small unit.
     - high
     - Every PMOS source unit is 80 x 2 um and every pull unit 88 x 4 um, in the output stage, the
       replicas and the bias block alike, so the 1:20 ratio is kept. The IREF mirrors and the DACs
       are L = 4.
     - The sense_one_mismatch and sense_zero_mismatch rows on imod, 40 samples at ss_cold, whose
       mean less and plus three sigma must lie inside the ±5% windows.
   * - L1
     - Any corner. The threshold node of the decision stage is a diode-connected replica with a
       passive load, so its margin row could never fail.
     - medium
     - The row and its bench are removed. The sense loop, the one feedback amplifier, is judged
       at codes 0, 10 and 15 in both forced states with a tester model on SENSE (50 ohm and
       330 pF). At codes 0 nothing flows and the loop has no crossover, so that state is printed
       and left out of the worst.
     - sense_loop_margin at every corner.

Review of the drawn channel
---------------------------

The channel with its output stage drawn and extracted was reviewed with probe benches on the
netlists that signoff judges and with the kit's local mismatch at fixed seeds. The failing
figures before the fixes are in the verification records (Idle input and DC test transitions).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Normal mode, 1 us of idle input (in_p = in_n) after data. With mismatch at ss_hot both
       decision chains take the same state, push_src charges towards VDDA, and the first edge after
       idle puts 7.6 to 12.0 mA into the laser. At ss_cold the stage runs by itself, with dips to
       0 mA.
     - high
     - One decision for all four gate lines, and a signal detector that squelches the laser to its
       zero while the input idles (design notes, One decision for the four gate lines, Signal
       detector).
     - The idle rows (least and peak junction current, level at the end of idle, bit errors from
       the 16th resumed bit) at ss_hot in CI. ``make idle-samples`` runs every corner and mismatch
       samples at ss_cold and ss_hot, and every corner and 4 samples at each of the two meet them
       (verification records, Mismatch samples and idle input at every corner).
   * - F2
     - prbs with three mismatch samples at ss_cold, ss_hot and ff_cold. Four of nine runs miss the
       20% edge asymmetry (73.8% at ff_cold), one with a junction floor of 1.426 mA.
     - high
     - The one decision of F1 with matched paths, and the dummy load loop, which removes the fall
       tail that made the steering instants critical.
     - ``make prbs-samples`` runs prbs with mismatch samples at ss_hot (vcm 1.0) and ff_cold
       (vcm 1.4). With 5 samples the worst asymmetry is 7.7% (ss_hot) and the least junction
       current 1.585 mA at ff_cold (verification records). No row holds them in CI, for CPU time (pending
       list).
   * - F3
     - Idle inputs, DC test changes driven by the sequencer at ss_hot. Leaving forced zero for
       normal gives 11.2 mA, forced one to forced zero dips to 1.39 mA, and bias only to forced
       one dips to 0.67 mA (0.42 mA at tt).
     - medium
     - Forcing through one gate on the single decided line, so that a change of mode is an
       ordinary data edge, and bias only as a zero on the lines with the modulation current
       running, so that no change restarts a current source.
     - The transition rows (least and peak junction current) at ss_hot in CI, every DC test change
       with idle inputs and the sequencer's exits by test_en and rst_n, largest step 50 ps.
       ``make transitions-corners`` runs every corner.
   * - F4
     - prbs at ff_cold and ss_hot. The pull lines cross 28 to 43 ps after the push lines, which
       puts a half step at the mean optical level and a rebound in falls at ff_cold.
     - medium
     - Push and pull pairs steering together from one decision, with the dummy load loop holding
       the dummy node at the laser's level, so that the common-source nodes stay put with the
       data.
     - The monotonic_edges row (prbs, every corner, both common modes) holds the non-monotonic
       edges at zero.
   * - F5
     - The source rows take VDDA through met2 straps up to 187 um long (about 1.5 mV by hand),
       which the schematic 1:20 replicas do not share.
     - low
     - Draw the replicas in the output stage's rows, on the same straps.
     - Open.
   * - F6
     - The detector levels, the OUT range and the start-up time were stated without their
       conditions, and the model's timing defaults as the present channel's.
     - low
     - Each now states its conditions or origin.
     - None: documents only.
   * - Other
     - prbs and dctest at ss_hot and ff_hot reached their operating point only through ngspice's
       transient fallback, on the one-decision channel too. The 2.5 Gb/s eye is 0.29 to 0.78 UI
       with bit errors at four corners. The dummy load loop's power-up hold stays released after a
       very short supply dip.
     - medium
     - Newton needs up to 181 iterations on the whole channel, so the configuration allows 500
       (design notes, Transient operating point at the hot corners). The 2.5 Gb/s eye and the
       loop's hold are listed in the pending list with their figures.
     - signoff prints a note for each fallback. prbs_fast prints the 2.5 Gb/s eye.
