Sublume output core bench, PRBS7 at 1.25 Gb/s
.include benches/vcsel.spice
.include spice/sublume_bias.spice
.include spice/sublume_dummy_loop.spice
.include $ROOT/build/stimuli/prbs7_1g25_logic.spice

* Supplies and reference
Vdda vdda 0 {vdd}
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u

* Start Newton near the bias point, as in the prbs bench
.nodeset v(iref)=1.0 v(vb_bias)={vdd - 1.4} v(vb_mod)={vdd - 1.4} v(vb_pull)=1.1

* Codes 10 and 10 at VDDA levels, normal mode
Rbias3 vdda bias_code3 1k
Rbias2 bias_code2 0 1k
Rbias1 vdda bias_code1 1k
Rbias0 bias_code0 0 1k
Rmod3 vdda mod_code3 1k
Rmod2 mod_code2 0 1k
Rmod1 vdda mod_code1 1k
Rmod0 mod_code0 0 1k
Rhold hold 0 1k

* Bias lines from the bias block
* The channel's bias block is included as a fixture. It is not a cell of this configuration, so
* signoff simulates its schematic as written and never extracts it.
xbias iref bias_code3 bias_code2 bias_code1 bias_code0 mod_code3 mod_code2 mod_code1 mod_code0
+ hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda 0 sublume_bias

* Line drivers, a shared buffer for each polarity and a predriver and driver per line
* The predrivers and drivers repeat the decision stage's sizes, so the lines see the channel's
* source impedance and keep its crossings (push lines cross low, pull lines cross high).
* The input NMOS is 3.7 um so that the buffer's rising output lags its falling one as the
* channel's does. At 3 um the complement lines led by 24 ps more and the rise fell to 83 ps
* against a fall of 187 ps, because the optical rise moves by almost 3 ps per ps of that lead.
.subckt line_buffer in out vdda vss
Xinput_n middle in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.7 l=0.5 ad=1.073 as=1.073 pd=7.98 ps=7.98
Xinput_p middle in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbuffer_n out middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuffer_p out middle vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Cwire_middle middle vss 4f
Cwire_out out vss 8f
.ends line_buffer

.subckt push_driver in line vdda vss
Xpre_n pre in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpre_p pre in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
Xdrive_n line pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=6 ad=11.6 as=15.467 pd=81.74 ps=108.99
Xdrive_p line pre vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
Cwire_pre pre vss 10f
Cwire_line line vss 10f
.ends push_driver

.subckt pull_driver in line vdda vss
Xpre_n pre in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=0.5 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
Xpre_p pre in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
Xdrive_n line pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=45 l=0.5 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
Xdrive_p line pre vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
Cwire_pre pre vss 10f
Cwire_line line vss 10f
.ends pull_driver

* Feed the pattern from 50 ohm with 100 ps edges, a one on bit_t
Rsource_t bit_t data_t 50
Rsource_c bit_c data_c 50
xbuffer_t data_t true vdda 0 line_buffer
xbuffer_c data_c complement vdda 0 line_buffer
xpush_d true push_d vdda 0 push_driver
xpull_d true pull_d vdda 0 pull_driver
xpush_db complement push_db vdda 0 push_driver
xpull_db complement pull_db vdda 0 pull_driver

* Sense replica gate load
* In the channel each line also drives one replica switch (8 um PMOS, 5 um NMOS).
Xsense_push_d vdda push_d vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsense_push_db vdda push_db vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsense_pull_d 0 pull_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsense_pull_db 0 pull_db 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Output stage into the laser
Vlaser out anode 0
xlaser anode vpn light vcsel
xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda 0 vpn sublume_output

* Dummy load loop
* Included as a fixture, as the bias block is.
xdummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp vdda 0 vpn
+ sublume_dummy_loop

.control
set num_threads=1
save v(light) i(v.xlaser.vjunction) v(push_d) v(push_db) v(pull_d) v(pull_db)
tran 10p 226n

* Write the waveforms for the post script
wrdata light.txt v(light)
wrdata junction.txt i(v.xlaser.vjunction)
wrdata lines.txt v(push_d) v(push_db) v(pull_d) v(pull_db)
.endc
.end
