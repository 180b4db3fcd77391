Sublume output core bench, PRBS7 at 1.25 Gb/s
.include benches/vcsel.spice
.include $ROOT/build/stimuli/prbs7_1g25.spice

* Supplies and reference
Vdda vdda 0 {vdd}
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u

* Start Newton near the bias point, as in the prbs bench
.nodeset v(xrx.tail)={vcm + 1.3}
.nodeset v(iref)=1.0 v(vb_bias)={vdd - 1.4} v(vb_mod)={vdd - 1.4} v(vb_pull)=1.1

* Data from 50 ohm per side at 1.2 V common mode
.param vcm = 1.2
Vcm cm 0 {vcm}
Rsource_p src_p in_p 50
Rsource_n src_n in_n 50

* Codes 10 and 10 at VDDA levels, normal mode
Rbias3 vdda bias_code3 1k
Rbias2 bias_code2 0 1k
Rbias1 vdda bias_code1 1k
Rbias0 bias_code0 0 1k
Rmod3 vdda mod_code3 1k
Rmod2 mod_code2 0 1k
Rmod1 vdda mod_code1 1k
Rmod0 mod_code0 0 1k
Rbias_only bias_only 0 1k
Rhold hold 0 1k
Rforce force 0 1k
Rforce_data force_data 0 1k

* Bias lines from the bias block
xbias iref bias_code3 bias_code2 bias_code1 bias_code0 mod_code3 mod_code2 mod_code1 mod_code0
+ bias_only hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda 0 sublume_bias

* Gate lines from the channel's own receiver and decision stage
* The four lines are driven exactly as in the channel, so their edges, crossing levels, skew and
* driver impedance are the channel's. A bench inverter chain would have to copy the tuned
* predriver ratios that keep the pull pair in step with the push pair. The level shifters are
* left out because they only hold DC levels here.
xrx in_p in_n rx_p rx_n vbp vdda 0 sublume_rx
xdecision rx_p rx_n force force_data push_d push_db pull_d pull_db vdda 0 sublume_decision

* Output stage into the laser
Vlaser out anode 0
xlaser anode vpn light vcsel
xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out vdda 0 vpn sublume_output

* Sense replica as the lines' and OUT's other load, tester on SENSE
xsense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda 0 sublume_sense
Vtester sense 0 1.2

.control
set num_threads=1
save v(light) i(v.xlaser.vjunction) v(xdecision.sp) v(xdecision.sn) v(xdecision.vth)
tran 10p 226n

* Write the waveforms for the post script
wrdata light.txt v(light)
wrdata junction.txt i(v.xlaser.vjunction)
wrdata sp.txt v(xdecision.sp)
wrdata sn.txt v(xdecision.sn)
wrdata vth.txt v(xdecision.vth)
.endc
.end
