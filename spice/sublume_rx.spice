* Sublume receiver

.subckt sublume_rx in_p in_n outp outn vbp vdda vss

* Terminate with two 200 ohm strips in parallel
Xterm1 in_p in_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3
Xterm2 in_p in_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3

* Tail of 24 vbp units for 1.2 mA
Xtail tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Input pair, wells on the common source
* The pair is 120 um wide to run near weak inversion. The low VSG leaves the tail 0.35 V at
* 1.4 V common mode on 3.0 V, slow and cold.
Xinp outn in_p tail tail sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=62.32 ps=93.48
Xinn outp in_n tail tail sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=62.32 ps=93.48

* Loads of 1.3 kohm for a gain of 4 and 1.5 GHz into the decision stage
Xloadp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.5
Xloadn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.5

* Wiring to the decision stage
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
.ends sublume_rx
