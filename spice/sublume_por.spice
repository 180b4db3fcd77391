* VDDA power-on hold

.subckt sublume_por absent hold vdda vss

* Divide VDDA
* About 2.1 Mohm in all, 1.6 uA at 3.3 V. The NMOS shorts Rextra while VDDA is low, which
* lowers the tap and gives about 0.3 V of hysteresis from the resistor ratio alone.
Rtop vdda tap vss sky130_fd_pr__res_high_po w=0.35 l=700
Rbottom tap lower vss sky130_fd_pr__res_high_po w=0.35 l=1300
Rextra lower vss vss sky130_fd_pr__res_high_po w=0.35 l=100
Xshort lower clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pull the detect node up
* long channel for about 1 uA once VDDA is up
Xload detect vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Sense the divided supply
* Narrow and long, so that 1 uA runs it near its zero temperature coefficient. The trip point
* then moves by 2.25 to 2.80 V over the corners, against 1.9 to 2.9 V for a 2 by 1 um device.
Xsense detect tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Square up the detect node
Xlevelp level detect vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xleveln level detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xclearp clear level vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclearn clear level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Time the delay
* about 750 kohm and 2 pF, RC ln 2 of 0.66 to 1.11 us over the corners, which follows only the
* kit's poly and MIM spreads. Reset at once through the 2 um NMOS when VDDA falls below the trip.
Xcharge charge clear vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rtimer charge timer vss sky130_fd_pr__res_high_po w=0.35 l=750
Xreset timer clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Square up the timer node
* long channel to limit the crowbar current while the timer crosses mid-rail
Xwaitp waiting timer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwaitn waiting timer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Release only with VCCD present and the delay done
Xnorp1 nor_mid absent vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnorp2 release waiting nor_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnorn1 release absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnorn2 release waiting vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Drive hold into every level shifter
* 2:1 ratio for about 50 fF of shifter gates and wiring
Xholdp hold release vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xholdn hold release vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
