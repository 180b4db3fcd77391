* Sublume laser current sense

.subckt sublume_sense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss

* Standing source replica, one twentieth of the laser side
* Every replica source is one 80 um finger (88 um in the pull tail), a twentieth of the output
* stage's source of ten units of two such fingers; the cascodes keep the output's width ratios.
Xrs_bias rs_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xrs_mod rs_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xrs_casc replica vcasp rs_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Push replica
* Each switched replica has a partner on the true line, as in the output stage, so that its
* tail never leaves saturation. Without one, the tail's gate charge moved vb_pull by about 8 mV
* with the data, which moved every pull tail and the zero level.
Xrp_tail rp_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xrp_casc rp_src vcasp rp_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xrp_switch replica push_db rp_src rp_src sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrp_partner vss push_d rp_src rp_src sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pull replica
Xrn_tail rn_mid vb_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=4 nf=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
Xrn_casc rn_src vcasn rn_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
Xrn_switch replica pull_db rn_src vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrn_partner vdda pull_d rn_src vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Pass device to the sense pin
* The well is tied to the source, so that it still conducts with its source near 1.2 V at ss_cold.
Xpass sense gate replica replica sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48

* Pass gate held at the sense pin while VDDA is absent
* A tester already holding SENSE at 1.2 V would otherwise drive about 1 mA through the pass
* device into the unpowered replicas. This device is off once VDDA exceeds SENSE by |Vth|.
Xhold_off gate vdda sense sense sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Amplifier bias from vbp
Xamp_bias nbias vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xamp_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_tail tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Level shift both inputs down by one Vgs
* Rshift holds the replica about 0.12 V above OUT, so that the loop still regulates at forced
* zero, where OUT (1.19 V) sits below the tester's 1.2 V. The cascoded replicas lose under 0.5%
* to that offset.
Xfollow_rep vdda replica shift_rep vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rshift shift_rep level_rep vss sky130_fd_pr__res_high_po w=0.69 l=8
Xsink_rep level_rep nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfollow_out vdda out level_out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsink_out level_out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS pair with NMOS mirror load
Xin_rep gate level_rep tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_out mirror level_out tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xload_out mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xload_rep gate mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Dominant pole at the pass gate
Xcomp gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Wells tied to a source node, to the substrate
* Areas and perimeters are estimates of each device's well with its enclosure.
Xwell_pass vss replica sky130_fd_pr__model__parasitic__diode_pd2nw area=520 perim=92
Xwell_pair vss tail sky130_fd_pr__model__parasitic__diode_pd2nw area=240 perim=68
Xwell_push vss rp_src sky130_fd_pr__model__parasitic__diode_pd2nw area=45 perim=30
Xwell_hold vss sense sky130_fd_pr__model__parasitic__diode_pd2nw area=35 perim=28

* Wiring estimates
Cwire_replica replica vss 10f
Cwire_sense sense vss 20f
.ends sublume_sense
