* Sublume push-pull output stage

.subckt sublume_output push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out vdda vss vpn

* Laser standing source, IBIAS + IMOD/2
* Source units are 80 x 2 um, 20 for each share, at about 1.4 uA/um at the nominal codes.
* L = 2 because the sense replica is one unit, and its mismatch at a fixed current falls only
* with L (1.2% a unit at L = 1, 0.6% at L = 2, ss_cold). W doubles with L to keep the overdrive.
* The cascode has 30 units of 20 x 0.5 um because this branch has no switch below it.
Xsl_bias sl_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xsl_mod sl_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xsl_casc out vcasp sl_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=30 mult=30

* Dummy standing source, same as the laser side
Xsd_bias sd_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xsd_mod sd_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xsd_casc dummy vcasp sd_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=30 mult=30

* Push tail, IMOD/2, one cascode unit a source unit
Xpush_tail push_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xpush_casc push_src vcasp push_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=20 mult=20

* Push pair
* The well is tied to the common source, because the body effect at vdda would double the drop.
* 160 um keeps it near 0.3 V at 3.26 mA (codes 15) at ss_cold.
Xpush_laser out push_db push_src push_src sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
Xpush_dummy dummy push_d push_src push_src sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20

* Push pair well to substrate, about 30 x 40 um around both halves
Xwell_push vss push_src sky130_fd_pr__model__parasitic__diode_pd2nw area=1200 perim=140

* Hold the common-source nodes
* Each gate edge couples charge into push_src and pull_src through the switches turning off,
* and the nodes used to swing 0.3 to 0.4 V and return it to OUT over 0.5 ns as overshoot. About
* 1.8 and 1 pF keep them within tens of mV. The pull node gets less because its settled level
* differs between a one (dummy drain) and a zero (OUT drain), so its capacitor leaves a tail on
* the fall at ff_cold, while a smaller one lets the laser dip after the fall at ss_hot.
Xhold_push push_src vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xhold_pull pull_src vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Pull tail, IMOD/2, units of 88 x 4 um at about 1.2 uA/um
* L = 4 for the replica's matching, as in the standing sources. W/L = 22 keeps the overdrive
* low, and vcasn leaves the tail about 0.14 V above saturation at codes 15 (ss_cold).
Xpull_tail pull_mid vb_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=4 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9 m=20 mult=20
Xpull_casc pull_src vcasn pull_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=20 mult=20

* Pull pair
Xpull_laser out pull_db pull_src vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
Xpull_dummy dummy pull_d pull_src vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20

* Cross-coupled neutralising capacitors
* Each true line cancels the gate-drain charge that its complement's switch couples into OUT,
* and the reverse on the dummy. 6 x 6 um matches that charge once the common-source nodes are
* held. The earlier 12 and 8 um over-neutralised, so every edge overshot by 55 to 72%.
Xneutral_push_laser push_d out sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xneutral_pull_laser pull_d out sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xneutral_push_dummy push_db dummy sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xneutral_pull_dummy pull_db dummy sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Dummy load to vpn
* The well sits at vdda, so its body effect lifts the dummy node above 1.0 V at ff_hot.
Xdummy vpn vpn dummy vdda sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=8 ad=40.6 as=50.75 pd=282.3 ps=352.9

* Wiring estimates
Cwire_out out vss 30f
Cwire_dummy dummy vss 30f
Cwire_push_src push_src vss 10f
Cwire_pull_src pull_src vss 10f
Cwire_push_d push_d vss 10f
Cwire_push_db push_db vss 10f
Cwire_pull_d pull_d vss 10f
Cwire_pull_db pull_db vss 10f
.ends sublume_output
