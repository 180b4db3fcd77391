Sublume PRBS7 bench, 2.5 Gb/s
.include benches/vcsel.spice
.include spice/sublume_top.spice
.include $ROOT/build/stimuli/prbs7_2g5.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u

* Start Newton near the bias point
* From 0 V Newton fails on the receiver's tail, a current source into a wide pair near weak
* inversion, and ngspice falls back to a transient operating point. The tail sits about 1.3 V
* above the inputs. The reference and the output stage's bias lines are set too, because the
* output stage's wide sources start fully on from 0 V.
.nodeset v(xdut.xrx.tail)=2.5
.nodeset v(iref)=1.0 v(xdut.vb_bias)={vdd - 1.4} v(xdut.vb_mod)={vdd - 1.4} v(xdut.vb_pull)=1.1

* data from 50 ohm per side at 1.2 V common mode
Vcm cm 0 1.2
Rsource_p src_p in_p 50
Rsource_n src_n in_n 50

* codes 10 and 10, normal mode
Rbias3 vccd bias_code3 1k
Rbias2 bias_code2 0 1k
Rbias1 vccd bias_code1 1k
Rbias0 bias_code0 0 1k
Rmod3 vccd mod_code3 1k
Rmod2 mod_code2 0 1k
Rmod1 vccd mod_code1 1k
Rmod0 mod_code0 0 1k
Rforce force 0 1k
Rforce_data force_data 0 1k
Rbias_only bias_only 0 1k

* tester on SENSE, laser on OUT
Vtester sense 0 1.2
Vlaser out anode 0
xlaser anode vpn light vcsel

xdut in_p in_n iref bias_code3 bias_code2 bias_code1 bias_code0
+ mod_code3 mod_code2 mod_code1 mod_code0 force force_data bias_only out sense signal_detect
+ vdda vccd 0 vpn sublume_top
Csignal_detect signal_detect 0 50f

.control
set num_threads=1
save v(light) i(v.xlaser.vjunction)
+ v(vdda) v(vccd) v(vpn) v(ref_supply) i(vdda) i(vvccd) i(vvpn) i(vref_supply)
* A 10 ps largest step moved the edges of a run at ss_cold by under 0.7 ps against 5 ps
* (146.55 against 146.42 ps rise), in half the time, which the extracted stage needs (design review R6).
tran 10p 123n

* second pattern period: 20 ns idle plus one period of 127 bits
let start = 20n + 127 * 0.4n
let stop = start + 127 * 0.4n
let supply_power = -(v(vdda) * i(vdda) + v(vccd) * i(vvccd) + v(vpn) * i(vvpn) + v(ref_supply) * i(vref_supply))
meas tran power_w avg supply_power from=$&start to=$&stop
let power_mw = 1000 * power_w
echo "power_mw = $&power_mw"

wrdata light.txt v(light)
wrdata junction.txt i(v.xlaser.vjunction)
.endc
.end
