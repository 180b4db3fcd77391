Sublume modulation current bench
.include benches/vcsel.spice
.include spice/sublume_top.spice

* supplies and reference, ramped from zero
* Some mismatch samples find no operating point at full supply, so the run starts from zero.
* The power-on hold and its forced-one interval end by about 1.1 us at the slowest corner, so the
* currents are read from 1.3 us.
Vdda vdda 0 PWL(0 0 100n {vdd})
Vvccd vccd 0 PWL(0 0 100n 0 200n {vccd})
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 PWL(0 0 100n {vdd})
Iref ref_supply iref PWL(0 0 100n 100u)

* inputs idle at 1.2 V common mode
Vcm cm 0 1.2
Rsource_p cm in_p 50
Rsource_n cm in_n 50

* codes 10 and 10, forced one then forced zero
Rbias3 vccd bias_code3 1k
Rbias2 bias_code2 0 1k
Rbias1 vccd bias_code1 1k
Rbias0 bias_code0 0 1k
Rmod3 vccd mod_code3 1k
Rmod2 mod_code2 0 1k
Rmod1 vccd mod_code1 1k
Rmod0 mod_code0 0 1k
Rforce vccd force 1k
Vforce_data data_source 0 PWL(0 {vccd} 1400n {vccd} 1400.2n 0)
Rforce_data data_source force_data 1k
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
save i(vlaser) i(vtester)
tran 1n 1900n
meas tran laser_one avg i(vlaser) from=1300n to=1400n
meas tran laser_zero avg i(vlaser) from=1800n to=1900n
meas tran sense_one avg i(vtester) from=1300n to=1400n
meas tran sense_zero avg i(vtester) from=1800n to=1900n
let imod_ma = 1000 * (laser_one - laser_zero)
let sense_one_ua = 1e6 * sense_one
let sense_zero_ua = 1e6 * sense_zero
echo "imod_ma = $&imod_ma"
echo "sense_one_ua = $&sense_one_ua"
echo "sense_zero_ua = $&sense_zero_ua"
.endc
.end
