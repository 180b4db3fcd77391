Sublume power by block, PRBS7 at 1.25 Gb/s
.include benches/vcsel.spice
.include $ROOT/build/stimuli/prbs7_1g25.spice

* Supply each block from its own source
Vdda_control vdda_control 0 {vdd}
Vdda_bias vdda_bias 0 {vdd}
Vdda_rx vdda_rx 0 {vdd}
Vdda_detect vdda_detect 0 {vdd}
Vdda_decision vdda_decision 0 {vdd}
Vdda_output vdda_output 0 {vdd}
Vdda_sense vdda_sense 0 {vdd}
Vdda_loop vdda_loop 0 {vdd}
Vvccd_control vccd_control 0 {vccd}
Vvccd_detect vccd_detect 0 {vccd}
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u
Vss vss 0 0

* Start Newton near the bias point, as in prbs
.nodeset v(xrx.tail)={vcm + 1.3}
.nodeset v(iref)=1.0 v(vb_bias)={vdd - 1.4} v(vb_mod)={vdd - 1.4} v(vb_pull)=1.1

* Data from 50 ohm per side
Vcm cm 0 {vcm}
Rsource_p src_p in_p 50
Rsource_n src_n in_n 50

* Codes 10 and 10, normal mode
Rbias3 vccd_control bias_code3 1k
Rbias2 bias_code2 0 1k
Rbias1 vccd_control bias_code1 1k
Rbias0 bias_code0 0 1k
Rmod3 vccd_control mod_code3 1k
Rmod2 mod_code2 0 1k
Rmod1 vccd_control mod_code1 1k
Rmod0 mod_code0 0 1k
Rforce force 0 1k
Rforce_data force_data 0 1k
Rbias_only bias_only 0 1k

* Tester on SENSE, laser on OUT
Vtester sense 0 1.2
Vlaser out anode 0
xlaser anode vpn light vcsel
Csignal_detect signal_detect 0 50f

* Instance the blocks as the top level does, each on its own supply sources
.include $ROOT/build/benches/power_split_blocks.spice

.control
set num_threads=1
tran 10p 130n

* Average the power that each source delivers over 100 ns of data, after the detector asserts
foreach block control bias rx detect decision output sense loop
  let delivered = -v(vdda_$block) * i(vdda_$block)
  meas tran power avg delivered from=30n to=130n
  let power_mw = 1000 * power
  echo "power_{$block}_mw = $&power_mw"
end
let delivered = -v(vccd_control) * i(vvccd_control)
meas tran power avg delivered from=30n to=130n
let power_mw = 1000 * power
echo "power_vccd_mw = $&power_mw"
let delivered = -v(vccd_detect) * i(vvccd_detect)
meas tran power avg delivered from=30n to=130n
let power_mw = 1000 * power
echo "power_vccd_detect_mw = $&power_mw"
let delivered = -v(vpn) * i(vvpn)
meas tran power avg delivered from=30n to=130n
let power_mw = 1000 * power
echo "power_vpn_mw = $&power_mw"
let delivered = -v(ref_supply) * i(vref_supply)
meas tran power avg delivered from=30n to=130n
let power_mw = 1000 * power
echo "power_iref_mw = $&power_mw"
.endc
.end
