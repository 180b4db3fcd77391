* Sublume bias and current DACs

.subckt sublume_bias iref bias_code3 bias_code2 bias_code1 bias_code0 mod_code3 mod_code2 mod_code1
+ mod_code0 hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss

* Reference mirror, 10 units of 10 uA
* L = 4 for matching in every mirror of IREF. The reference has the same cascode
* and switch drop as the DAC bits, so the DAC devices see its drain voltage.
Xref ref_mid iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=10 mult=10
Xref_switch ref_casc vdda ref_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
Xref_casc iref vcasn ref_casc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* Generic PMOS bias line, 50 uA
Xvbp_sink vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5 mult=5
Xvbp vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascode bias, 50 uA
* Narrow, so that its Vsg exceeds the cascode's by about 0.6 V, the tails' drain voltage.
Xcasp_sink vcasp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5 mult=5
Xcasp vcasp vcasp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias, 50 uA from vbp
Xcasn_src vcasn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcasn vcasn vcasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* Start-up path from iref into vcasn
* vcasn comes from vbp, and vbp from iref, which holds only once Xref_casc conducts. This
* diode lets IREF lift vcasn while it is low, and sits 0.6 V reverse biased once it is up.
Xstart iref iref vcasn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Control logic, hold_b = !hold
Xholdb_p hold_b hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xholdb_n hold_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias DAC, 18.3 uA a step
* Width 1.823 times the reference unit, 0.4% under 1.83 to offset the PMOS mirror's
* drain voltage error. Switches are in proportion to the bit weight.
Xbdac0 bd0 iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=29.17 l=4 ad=8.459 as=8.459 pd=58.92 ps=58.92
Xbdac1 bd1 iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=29.17 l=4 ad=8.459 as=8.459 pd=58.92 ps=58.92 m=2 mult=2
Xbdac2 bd2 iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=29.17 l=4 ad=8.459 as=8.459 pd=58.92 ps=58.92 m=4 mult=4
Xbdac3 bd3 iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=29.17 l=4 ad=8.459 as=8.459 pd=58.92 ps=58.92 m=8 mult=8
Xbsw0 bias_casc bias_code0 bd0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbsw1 bias_casc bias_code1 bd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
Xbsw2 bias_casc bias_code2 bd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
Xbsw3 bias_casc bias_code3 bd3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
Xbcasc vb_bias vcasn bias_casc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10

* Modulation DAC, 21.7 uA a step
* hold switches its gate line to vss, away from every bit.
Xmgate_on mod_gate hold_b iref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmgate_off mod_gate hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmdac0 md0 mod_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=34.72 l=4 ad=10.069 as=10.069 pd=70.02 ps=70.02
Xmdac1 md1 mod_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=34.72 l=4 ad=10.069 as=10.069 pd=70.02 ps=70.02 m=2 mult=2
Xmdac2 md2 mod_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=34.72 l=4 ad=10.069 as=10.069 pd=70.02 ps=70.02 m=4 mult=4
Xmdac3 md3 mod_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=34.72 l=4 ad=10.069 as=10.069 pd=70.02 ps=70.02 m=8 mult=8
Xmsw0 mod_casc mod_code0 md0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmsw1 mod_casc mod_code1 md1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
Xmsw2 mod_casc mod_code2 md2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
Xmsw3 mod_casc mod_code3 md3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
Xmcasc vb_mod vcasn mod_casc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10

* vb_bias diode, two source units on 1.5 cascode units as in the standing sources
Xbias_a vbias_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xbias_b vbias_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xbias_casc vb_bias vcasp vbias_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xbias_off vb_bias hold_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vb_mod diode, one cascode unit a source unit as in the push tail
Xmod_a vmod_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmod_b vmod_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmod_casc vb_mod vcasp vmod_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=2 mult=2
Xmod_off vb_mod hold_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copy of the standing IMOD/2 share, feeding the pull diode
Xcopy_a copy_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xcopy_b copy_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xcopy_casc vb_pull vcasp copy_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* vb_pull diode, two pull units with their cascodes
Xpull_a pull_mid vb_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=4 nf=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
Xpull_b pull_mid vb_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=4 nf=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
Xpull_casc vb_pull vcasn pull_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=2 mult=2
Xpull_off vb_pull hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wiring estimates
* About 0.15 fF/um with neighbours, over runs of 1.6 mm (vb_bias), 2 mm (vb_mod, vcasp),
* 0.8 mm (vb_pull) and 1 mm (vcasn, vbp) through the source arrays and to the other blocks.
Cwire_vb_bias vb_bias vss 240f
Cwire_vb_mod vb_mod vss 300f
Cwire_vcasp vcasp vss 300f
Cwire_vb_pull vb_pull vss 120f
Cwire_vcasn vcasn vss 150f
Cwire_vbp vbp vss 150f
.ends sublume_bias
