* Sublume signal detector

.subckt sublume_detect rx_p rx_n vbp hold detect signal_detect vccd vdda vss

* Local references from vbp
* 10 uA into the NMOS diode, a fifth of the receiver's reference
Xref_source ref_sink vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_sink ref_sink ref_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tap the receiver's common mode
* 40 kohm a side loads the 1.13 kohm receiver loads by under 3%. The tap's thresholds are IR drops
* in this resistance, so they follow the poly corner as the receiver's swing does.
Xmid_p rx_p mid vss sky130_fd_pr__res_high_po w=0.35 l=41
Xmid_n rx_n mid vss sky130_fd_pr__res_high_po w=0.35 l=41
* 0.1 pF with the 20 kohm tap filters the crossings out of the common mode
Xmid_cap mid vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Pull the tap down by the threshold
* 1.3 uA for the deassert level, plus 0.54 uA switched in while detect is low for the assert level
Xdeassert mid ref_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xassert_switch mid detect_b extra vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xassert extra ref_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Follow the lower receiver output
* The pair takes the lower of rx_p and rx_n, so the level does not depend on the run length. Its
* 0.53 uA runs the followers in weak inversion, where the pair hands over between the two inputs
* within a few tens of mV. Under the strong inversion of a 4 uA first cut the pair averaged small
* signals and doubled the thresholds.
Xpeak_source peak vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=10 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 3 um2 of gate, about 12 fF on each receiver output with the tap
Xpeak_p vss rx_p peak vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpeak_n vss rx_n peak vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.32 pF recharged by 0.53 uA sets the deassert time, about 1.6 mV/ns. The plate goes to VDDA so
* that the node rises with the supply at power-up and the detector starts idle.
Xpeak_cap peak vdda sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* Follow the threshold
* A copy of the peak follower on the tap. Its 0.45 uA, 15% below the peak's, holds the level
* about 5 mV under the peak while the receiver is still unpowered and both inputs are at VSS.
Xlevel_source level vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_p vss mid level vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlevel_n vss mid level vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches the peak node's supply coupling
Xlevel_cap level vdda sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6

* Compare
* 10 uA tail, NMOS inputs for the 1.6 to 2.2 V of both follower nodes
Xtail tail ref_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 um2 each for about 2 mV of offset
Xin_peak mirror peak tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xin_level first level tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_mirror mirror mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_first first mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the load for a balanced second stage on the 10 uA sink
Xgain_p second first vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgain_n second ref_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold the second stage low while vbp is absent during power-up. Weak against the 10 uA stage.
Xgain_hold second vdda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Square up on VDDA
* small, detect_b drives only the threshold switch and the next inverter
Xinv1p detect_b second vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv1n detect_b second vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Hold detect low with the power-on hold, detect = not(detect_b or hold)
* While the receiver is still unpowered its outputs and the tap sit at VSS, so only the followers'
* small current difference favours idle, and under mismatch detect could rise during the VDDA ramp.
* Series PMOS twice the width for the same pull-up as a 2:1 inverter.
Xinv2p1 detect_mid hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2p2 detect detect_b detect_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2n detect detect_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdn detect hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shift down to VCCD
* Both inverters run on VCCD from detect, so SIGNAL_DETECT stays low while VDDA is absent.
Xshift1p signal_b detect vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshift1n signal_b detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4 um PMOS drives the 50 fF pin load in about 1 ns at 1.62 V
Xshift2p signal_detect signal_b vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xshift2n signal_detect signal_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wiring
Cwire_mid mid vss 3f
Cwire_peak peak vss 3f
Cwire_level level vss 3f
Cwire_tail tail vss 2f
Cwire_mirror mirror vss 2f
Cwire_first first vss 2f
Cwire_second second vss 2f
Cwire_detect_b detect_b vss 3f
Cwire_detect detect vss 4f
Cwire_detect_mid detect_mid vss 1f
Cwire_signal_b signal_b vss 2f
.ends sublume_detect
