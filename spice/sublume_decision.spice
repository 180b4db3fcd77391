* Sublume decision stage

.subckt sublume_decision inp inn force force_data push_d push_db pull_d pull_db vdda vss

* Set vth with a replica of the complement slicer, input on output
Xrepn vth vth vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrepp vth vth vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Filter vth, 1 pF keeps the replica loop single-pole near 80 MHz
Xvthcap vth vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* Couple the data in, 1 pF and 140 kohm for about 150 ns, 1 pF is 50 times the slicer input
Xccp inp sp sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
Xccn inn sn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
Xrbp vth sp vss sky130_fd_pr__res_high_po w=0.35 l=143
Xrbn vth sn vss sky130_fd_pr__res_high_po w=0.35 l=143
Cwire_sp sp vss 5f
Cwire_sn sn vss 5f

* Slice, sized for gain at threshold with about 0.2 mA each
* The true slicer's NMOS is 2.5% wider, which puts its threshold about 5 mV below vth. With zero
* input the chains then settle to a one instead of the symmetric metastable point.
Xs1tn t1 sp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.05 l=0.5 ad=0.594 as=0.594 pd=4.68 ps=4.68
Xs1tp t1 sp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1cn c1 sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1cp c1 sn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Amplify, light load on the slicer
Xs2tn t2 t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs2tp t2 t1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xs2cn c2 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs2cp c2 c1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cross-couple weakly, long and narrow so that the second stage overrides it
Xxtn c2 t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xxtp c2 t2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxcn t2 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xxcp t2 c2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decode the force controls, static, minimum size
* The forcing terms are decoded to sett and setc first, so that with force low both forcing
* gates present identical devices to the data and the two chains keep equal delays.
Xfbn fb force vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfbp fb force vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfdbn fdb force_data vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfdbp fdb force_data vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Form sett = force and force_data
Xstn1 sett fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstn2 sett fdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstp1 stp fb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstp2 sett fdb stp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Form setc = force and not force_data
Xscn1 setc fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xscn2 setc force_data vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xscp1 scp fb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xscp2 setc force_data scp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Force the chains, t3 = not(t2 fb + sett) and c3 = not(c2 fb + setc), stacks doubled in width
Xgtn1 t3 t2 gtn vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgtn2 gtn fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgtn3 t3 sett vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xgtp1 t3 t2 gtp vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgtp2 t3 fb gtp vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgtp3 gtp sett vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgcn1 c3 c2 gcn vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgcn2 gcn fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgcn3 c3 setc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xgcp1 c3 c2 gcp vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgcp2 c3 fb gcp vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgcp3 gcp setc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Buffer both predrivers
Xbtn t4 t3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbtp t4 t3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xbcn c4 c3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbcp c4 c3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Predrive the push lines, strong PMOS so that they fall early
* The 16 um NMOS sets how far the rising push line lags (about 40 ps).
Xpptn pusht t4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpptp pusht t4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
Xppcn pushc c4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xppcp pushc c4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74

* Predrive the pull lines, NMOS sized to hold them in step with the push lines
* If the pull pair switches later or earlier than the push pair, the light stops halfway through
* the edge. With 11 um the pull pair came on about 60 ps late on the fall. With the pull hold
* capacitor behind its snubber the fall at ff_cold no longer needs 12.5 um, and 12 um removes a
* foot on the rise at ss_hot, where the pull pair let go of OUT before the push pair took over.
Xpltn pullt t4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xpltp pullt t4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
Xplcn pullc c4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xplcp pullc c4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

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
Cwire_vth vth vss 5f
Cwire_t1 t1 vss 3f
Cwire_c1 c1 vss 3f
Cwire_t2 t2 vss 3f
Cwire_c2 c2 vss 3f
Cwire_fb fb vss 3f
Cwire_fdb fdb vss 3f
Cwire_sett sett vss 3f
Cwire_setc setc vss 3f
Cwire_t3 t3 vss 4f
Cwire_c3 c3 vss 4f
Cwire_t4 t4 vss 8f
Cwire_c4 c4 vss 8f
Cwire_pusht pusht vss 10f
Cwire_pushc pushc vss 10f
Cwire_pullt pullt vss 10f
Cwire_pullc pullc vss 10f
.ends sublume_decision
