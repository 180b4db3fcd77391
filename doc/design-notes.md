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
