* Sublume dummy load loop

.subckt sublume_dummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp vdda vss vpn

* Standing source replica, one twentieth of the standing source
Xrs_bias rs_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xrs_mod rs_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xrs_casc copy vcasp rs_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Push replica with its partner
Xrp_tail rp_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xrp_casc rp_src vcasp rp_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xrp_switch copy push_db rp_src rp_src sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrp_partner vss push_d rp_src rp_src sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pull replica with its partner
Xrn_tail rn_mid vb_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=4 nf=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
Xrn_casc rn_src vcasn rn_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
Xrn_switch copy pull_db rn_src vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrn_partner vdda pull_d rn_src vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Dummy load copy, one of the dummy's twenty fingers
Xcopy_load vpn vpn copy load_well sky130_fd_pr__pfet_g5v0d10v5 w=22 l=0.8 ad=6.38 as=6.38 pd=44.58 ps=44.58

* Average both inputs
* The copy and OUT differ by up to 0.3 V for tens of ps at each edge, which would switch the
* pair fully and bias the loop by the edges' shapes. About 20 ns of RC ahead of the pair
* averages them linearly first.
Xfilter_copy copy copy_avg vss sky130_fd_pr__res_high_po w=0.35 l=54
Xfilter_out out out_avg vss sky130_fd_pr__res_high_po w=0.35 l=54
Xhold_copy copy_avg vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xhold_out out_avg vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Amplifier bias, 10 uA from vbp into 2 uA of tail
Xamp_bias nbias vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xamp_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
Xamp_tail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS pair with PMOS mirror load
* A copy above OUT pulls the well down, which lowers the load's threshold.
Xin_copy load_well copy_avg tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_out mirror out_avg tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xload_out mirror mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_copy load_well mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold the well at VDDA through power-up
* Xhold_start is empty at power-up, so Xwell_start holds the well at VDDA until about 0.4 uA
* from vbp has charged it, about 1 us after the bias arrives, and the amplifier then slews the
* well down. Left to the amplifier alone, the well stayed near 0 V early in the ramp while the
* standing source lifted the dummy node to 1 V, and the load's source junction conducted.
Xstart_bias start vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_start start vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xwell_start load_well start vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dominant pole on the well
Xhold_well load_well vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Wells to the substrate
* Areas and perimeters are estimates of each well with its enclosure. The load's own well in the
* output stage is counted in Xwell_load, because extraction gives that stage no well diode.
Xwell_load vss load_well sky130_fd_pr__model__parasitic__diode_pd2nw area=1400 perim=190
Xwell_push vss rp_src sky130_fd_pr__model__parasitic__diode_pd2nw area=45 perim=30

* Wiring estimates
Cwire_copy copy vss 10f
Cwire_well load_well vss 20f
.ends sublume_dummy_loop
