* Sublume receiver

.subckt sublume_rx in_p in_n outp outn vbp vdda vss

* Terminate with two 200 ohm strips in parallel
Xterm1 in_p in_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3
Xterm2 in_p in_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3

* Local tail reference, 50 uA
* A tail on vbp runs at 10 uA/um and needs 0.53 V of VDS at ss_cold, but has only 0.35 V at 1.4 V
* common mode. In triode its current followed the data and moved the output's mean. The tail is
* biased from its own diode at a sixth of that density instead (VDSsat 0.22 V, VDS 0.31 V).
Xref_source ref_sink vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xref_sink ref_sink ref_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xref_mirror vbr ref_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xref_diode vbr vbr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Tail of 24 units for 1.2 mA
* L = 2 halves the output common-mode step when the data unbalances the pair (3.1 to 1.8 mV at
* ss_cold), which the coupling capacitors would pass to both slicers.
Xtail tail vbr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 m=24 mult=24 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Input pair, wells on the common source
* The pair is 120 um wide to run near weak inversion, which keeps its VSG low.
Xinp outn in_p tail tail sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=62.32 ps=93.48
Xinn outp in_n tail tail sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=62.32 ps=93.48

* Pair's n-well to substrate
* One well holds both devices, estimated 16 um by 34 um.
Xwell vss tail sky130_fd_pr__model__parasitic__diode_pd2nw area=544 perim=100

* Loads of 1.13 kohm for a gain of 3.1 to 4.2 and 1.86 GHz or more into the decision stage
* The coupling's settling error at the slicers grows with the swing, so the gain is kept near 4
* at the slow corners. The wider bandwidth keeps the slope at the slicers' crossings.
Xloadp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=3.7
Xloadn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=3.7

* Wiring to the decision stage
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
.ends sublume_rx
