Sublume idle bench, 1.25 Gb/s with a 1 us idle gap
.include benches/vcsel.spice
.include spice/sublume_top.spice
.include $ROOT/build/stimuli/prbs7_idle.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u

* Start Newton near the bias point
* The receiver's tail sits about 1.3 V above the inputs, and the output stage's wide sources start
* fully on from 0 V, so both are set as in the prbs bench.
.nodeset v(xdut.xrx.tail)={vcm + 1.3}
.nodeset v(iref)=1.0 v(xdut.vb_bias)={vdd - 1.4} v(xdut.vb_mod)={vdd - 1.4} v(xdut.vb_pull)=1.1

* data from 50 ohm per side
Vcm cm 0 {vcm}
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
* A 50 ps largest step kept the junction extremes within 35 uA of a 10 ps run (ss_cold, vcm 1.2,
* circuits of commit 30b9882) in a fifth of the CPU time, 152 against 755 s. A 200 ps step saved
* only 7 s more and moved the least current by 64 uA, because the data periods set the time.
tran 50p 1330n

* extremes of the junction current from the first pattern on
meas tran junction_min min i(v.xlaser.vjunction) from=20n to=1330n
meas tran junction_max max i(v.xlaser.vjunction) from=20n to=1330n
let idle_min_junction_ma = 1000 * junction_min
let idle_peak_ma = 1000 * junction_max
echo "idle_min_junction_ma = $&idle_min_junction_ma"
echo "idle_peak_ma = $&idle_peak_ma"
rusage time

wrdata light.txt v(light)
wrdata junction.txt i(v.xlaser.vjunction)
.endc
.end
