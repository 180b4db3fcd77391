* Sublume push-pull output stage

.subckt sublume_output push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda vss vpn

* Laser standing source, IBIAS + IMOD/2
* Source units are two 80 x 2 um fingers sharing a drain, ten for each share, at about
* 1.4 uA/um at the nominal codes. L = 2 because the sense replica is one such finger, and its
* mismatch at a fixed current falls only with L (1.2% a unit at L = 1, 0.6% at L = 2, ss_cold).
* Every finger of the bias, sense and output mirrors is 80 um (88 um in the pull tails), one
* width bin of the kit's models, so that the drawn fingers mirror the references exactly and the
* extracted stage stays near 260 transistors for the simulation time of design review R6.
* The cascode has 8 units of two 37.5 x 0.5 um fingers, 0.19 of the source width as in the
* bias block's diode, because this branch has no switch below it.
Xsl_bias sl_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16 m=10 mult=10
Xsl_mod sl_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16 m=10 mult=10
Xsl_casc out vcasp sl_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 nf=2 ad=10.875 as=21.75 pd=75.58 ps=151.16 m=8 mult=8

* Dummy standing source, same as the laser side
Xsd_bias sd_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16 m=10 mult=10
Xsd_mod sd_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16 m=10 mult=10
Xsd_casc dummy vcasp sd_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 nf=2 ad=10.875 as=21.75 pd=75.58 ps=151.16 m=8 mult=8

* Push tail, IMOD/2, cascode a quarter of the source width as in the vb_mod diode
Xpush_tail push_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16 m=10 mult=10
Xpush_casc push_src vcasp push_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 m=5 mult=5

* Push pair
* The well is tied to the common source, because the body effect at vdda would double the drop.
* 160 um (ten units of two 8 um fingers) keeps it near 0.3 V at 3.26 mA (codes 15) at ss_cold.
Xpush_laser out push_db push_src push_src sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=10 mult=10
Xpush_dummy dummy push_d push_src push_src sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=10 mult=10

* Hold the common-source nodes
* Each gate edge couples charge into push_src and pull_src through the switches turning off,
* and the nodes used to swing 0.3 to 0.4 V and return it to OUT over 0.5 ns as overshoot. About
* 1.8 and 1 pF keep them within tens of mV. A pull capacitor smaller than 22 um lets the laser dip
* after the fall at ss_hot.
* The pull capacitor sat behind 150 ohm while the dummy node's levels differed from OUT's, so that
* it did not return the level step to OUT as a slow tail on every fall. The dummy load loop now
* matches the levels, and the capacitor is tied straight to pull_src, which holds it through the
* last pull line edge (least junction current 1.21 mA with the resistor, 1.36 mA without, prbs
* at ss_hot).
Xhold_push push_src vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xhold_pull pull_src vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Pull tail, IMOD/2, ten units of two 88 x 4 um fingers at about 1.2 uA/um
* L = 4 for the replica's matching, as in the standing sources. W/L = 22 keeps the overdrive
* low, and vcasn leaves the tail about 0.14 V above saturation at codes 15 (ss_cold).
Xpull_tail pull_mid vb_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=176 l=4 nf=2 ad=25.52 as=51.04 pd=176.58 ps=353.16 m=10 mult=10
Xpull_casc pull_src vcasn pull_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=44 l=0.5 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16 m=5 mult=5

* Pull pair, ten units of two 5 um fingers a side
Xpull_laser out pull_db pull_src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=10 mult=10
Xpull_dummy dummy pull_d pull_src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=10 mult=10

* Cross-coupled neutralising capacitors
* Each true line cancels the gate-drain charge that its complement's switch couples into OUT,
* and the reverse on the dummy. 6 x 6 um matches that charge once the common-source nodes are
* held. The earlier 12 and 8 um over-neutralised, so every edge overshot by 55 to 72%.
Xneutral_push_laser push_d out sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xneutral_pull_laser pull_d out sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xneutral_push_dummy push_db dummy sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xneutral_pull_dummy pull_db dummy sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Dummy load to vpn
* Its well is driven by the dummy loop block, which holds the load's level at the laser's for the
* laser's present current. 440 x 0.8 um (ten units of two 22 um fingers) matches the laser's
* slope from 1.83 to 6.17 mA within 15 mV at every corner and needs a well between about 1.8 and
* 2.6 V over the corners, inside the loop's range at a 3.0 V supply.
Xdummy vpn vpn dummy load_well sky130_fd_pr__pfet_g5v0d10v5 w=44 l=0.8 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16 m=10 mult=10

.ends sublume_output
