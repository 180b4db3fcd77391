* VCCD presence detector

.subckt sublume_vccd_ok vccd hold vdda vss

* Pull the detect node up
* long channel for about 1 uA, the only static current once VCCD is up
Xload detect vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Switch the second load off once VCCD is seen, which lowers the falling trip point.
* same as the main load, which gives about 0.25 V of hysteresis
Xhysteresis detect present vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Sense VCCD
* long channel for a low overdrive, so the trip point follows Vth plus the degeneration
Xsense detect vccd source vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 70 kohm (64 to 77 kohm over corners), which lifts the rising trip point to 1.14 to 1.37 V
* and offsets the load's rise with VDDA
Rdegen source vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* Square up the detect node
* long channel to limit the crowbar current on slow ramps
Xfirstp present detect vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfirstn present detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Drive the bias block and the power-on hold
* 2:1 ratio for about 50 fF of gates and wiring
Xholdp hold present vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xholdn hold present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
