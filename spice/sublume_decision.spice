* Sublume decision stage

.subckt sublume_decision inp inn vbp force force_data bias_only detect push_d push_db pull_d pull_db vdda vss

* Comparator tail, 300 uA from vbp
Xtail tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Compare the receiver outputs
* The PMOS pair takes the receiver's 0.3 to 1.1 V outputs. Its mismatch, not a slicer threshold,
* now sets the input offset, so both devices are 20 um.
Xinp da inp tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xinn db inn tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Mirror both halves to one output
Xdiode_a da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_b db db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink_a decided da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink_b turn db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xturn turn turn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource decided turn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Restore rail-to-rail levels
Xr1n restore decided vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr1p restore decided vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr2n data restore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xr2p data restore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Decode the controls
* enable = detect and not force and not bias_only, force_one = force and force_data and not
* bias_only. Bias only holds the lines at a zero while the modulation current runs into the
* dummy, so that leaving it restarts no current source.
Xfbn force_b force vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfbp force_b force vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbbn bias_only_b bias_only vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbbp bias_only_b bias_only vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenn1 enable_b force_b enable_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenn2 enable_mid1 detect enable_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenn3 enable_mid2 bias_only_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenp1 enable_b force_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenp2 enable_b detect vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenp3 enable_b bias_only_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeinn enable enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeinp enable enable_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xonen1 force_one_b force force_one_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xonen2 force_one_mid1 force_data force_one_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xonen3 force_one_mid2 bias_only_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xonep1 force_one_b force vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xonep2 force_one_b force_data vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xonep3 force_one_b bias_only_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xonein force_one force_one_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoneip force_one force_one_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate the data, gated_b = not(data and enable or force_one)
* Every mode change, squelch included, reaches the lines as an ordinary data edge through the
* same gate, buffers and splitter, so no change can turn a pair off on both sides.
Xgn1 gated_b data gn vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgn2 gn enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgn3 gated_b force_one vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgp1 gated_b data gp vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xgp2 gated_b enable gp vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xgp3 gp force_one vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Buffer into the splitter
* The gate's falling edge took 300 ps into the splitter's load, and the pass path then ran 31 ps
* ahead of the inverter path on one edge only.
Xb1n buffered gated_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb1p buffered gated_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb2n line_b buffered vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xb2p line_b buffered vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* Split into true and complement of equal depth
* The true path passes line_b through a transmission gate where the complement path has an
* inverter, so both reach their last inverter after one stage delay.
Xpassn line_pass vdda line_b vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpassp line_pass vss line_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xlinen line_inv line_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlinep line_inv line_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* Keep the two paths complementary
Xkeep1n line_inv line_pass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xkeep1p line_inv line_pass vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xkeep2n line_pass line_inv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xkeep2p line_pass line_inv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Drive true and complement
* PMOS to NMOS of 21 to 8 um puts the two crossings within 10 ps on both edges.
Xtrn true line_pass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtrp true line_pass vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16
Xcmn comp line_inv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcmp comp line_inv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16

* Predrive the push lines
Xpptn pusht true vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpptp pusht true vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
Xppcn pushc comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xppcp pushc comp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74

* Predrive the pull lines
* The pull pair steers when its rising line turns its side on, not at the crossing, so these are
* sized by the steering instant on the extracted stage rather than by the crossing.
Xpltn pullt true vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpltp pullt true vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
Xplcn pullc comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xplcp pullc comp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74

* Drive the push lines, about 330 fF each with the neutralising capacitors
Xdpdn push_d pusht vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=6 ad=11.6 as=15.467 pd=81.74 ps=108.99
Xdpdp push_d pusht vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
Xdpbn push_db pushc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=6 ad=11.6 as=15.467 pd=81.74 ps=108.99
Xdpbp push_db pushc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

* Drive the pull lines, about 250 fF each
Xdldn pull_d pullt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=45 l=0.5 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
Xdldp pull_d pullt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
Xdlbn pull_db pullc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=45 l=0.5 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
Xdlbp pull_db pullc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

* Wiring to the output stage and sense replica
Cwire_push_d push_d vss 10f
Cwire_push_db push_db vss 10f
Cwire_pull_d pull_d vss 10f
Cwire_pull_db pull_db vss 10f

* Wiring estimates on the inner nets
Cwire_tail tail vss 4f
Cwire_da da vss 3f
Cwire_db db vss 3f
Cwire_turn turn vss 3f
Cwire_decided decided vss 4f
Cwire_restore restore vss 3f
Cwire_data data vss 4f
Cwire_bias_only_b bias_only_b vss 3f
Cwire_enable enable vss 3f
Cwire_force_one force_one vss 3f
Cwire_gated_b gated_b vss 5f
Cwire_buffered buffered vss 5f
Cwire_line_b line_b vss 8f
Cwire_line_pass line_pass vss 5f
Cwire_line_inv line_inv vss 5f
Cwire_true true vss 8f
Cwire_comp comp vss 8f
Cwire_pusht pusht vss 10f
Cwire_pushc pushc vss 10f
Cwire_pullt pullt vss 10f
Cwire_pullc pullc vss 10f
* Start Newton in the held state
* With idle inputs the comparator and the restore chain sit at their balanced point, where Newton
* can take more than 500 iterations. The gating logic starts at its held levels instead.
.nodeset v(enable)=0 v(enable_b)={vdd} v(enable_mid2)=0 v(bias_only_b)={vdd}
.nodeset v(force_b)={vdd} v(force_one)=0 v(force_one_b)={vdd} v(force_one_mid2)=0
.nodeset v(gated_b)={vdd} v(line_b)={vdd} v(line_inv)=0 v(line_pass)={vdd}
.nodeset v(pusht)={vdd} v(pushc)=0 v(pullt)={vdd} v(pullc)=0
.ends sublume_decision
