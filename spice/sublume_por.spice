* VDDA power-on hold

.subckt sublume_por absent force_in data_in hold force_out data_out vdda vss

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
* about 750 kohm and 1 pF, RC ln 2 of 0.33 to 0.55 us over the corners, which follows only the
* kit's poly and MIM spreads. Reset at once through the 2 um NMOS when VDDA falls below the trip.
Xcharge charge clear vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rtimer charge timer vss sky130_fd_pr__res_high_po w=0.35 l=750
Xreset timer clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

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

* Time the quiet interval after each release
* The release kicks IREF and the receiver's common mode. The lines are held at a forced zero, the
* squelched state, for 0.30 to 0.50 us more (750 kohm and 0.9 pF), while the bias lines settle.
Xquiet_charge quiet_charge hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rquiet quiet_charge quiet_timer vss sky130_fd_pr__res_high_po w=0.35 l=750
Xquiet_reset quiet_timer hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xquiet_cap quiet_timer vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* Square up the quiet timer, settling is high until it has charged
* long channel first, to limit the crowbar current while the timer crosses mid-rail
Xsettle1p settling_slow quiet_timer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsettle1n settling_slow quiet_timer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsettle2p settling_b settling_slow vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsettle2n settling_b settling_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsettle3p settling settling_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsettle3n settling settling_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Force the lines while settling, force_out = force_in or settling
Xfnorp1 fnor_mid force_in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfnorp2 force_nor settling fnor_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfnorn1 force_nor force_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfnorn2 force_nor settling vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xforcep force_out force_nor vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xforcen force_out force_nor vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Force a zero while settling, data_out = data_in and not settling
* With one decision and the signal detector holding the lines at a zero, a forced one here only
* added a one-to-zero step once the interval ended, which delayed the settling after power-up.
Xdnandp1 data_nand data_in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnandp2 data_nand settling_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnandn1 data_nand data_in dnand_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnandn2 dnand_mid settling_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdatap data_out data_nand vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdatan data_out data_nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
