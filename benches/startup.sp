Sublume start-up bench
.include benches/vcsel.spice
.include spice/sublume_top.spice

* VDDA and the bench reference over 1 us, then VCCD 1 us later
Vdda vdda 0 PWL(0 0 1u {vdd})
Vvccd vccd 0 PWL(0 0 2u 0 3u {vccd})
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 PWL(0 0 1u {vdd})
Iref ref_supply iref PWL(0 0 1u 100u)

* inputs idle at 1.2 V common mode
Vcm cm 0 1.2
Rsource_p cm in_p 50
Rsource_n cm in_n 50

* codes 10 and 10, forced one, all from VCCD
Rbias3 vccd bias_code3 1k
Rbias2 bias_code2 0 1k
Rbias1 vccd bias_code1 1k
Rbias0 bias_code0 0 1k
Rmod3 vccd mod_code3 1k
Rmod2 mod_code2 0 1k
Rmod1 vccd mod_code1 1k
Rmod0 mod_code0 0 1k
Rforce vccd force 1k
Rforce_data vccd force_data 1k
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
save i(vlaser) i(v.xlaser.vjunction) v(xdut.xdecision.tail) v(sense) i(vtester) v(vccd) v(vdda)
tran 1n 5u

* peak junction current before VCCD starts
* The anode current also carries the pad and neutralising capacitors' charge, which makes no light.
meas tran ipeak_vccd_off max i(v.xlaser.vjunction) from=0 to=2u
let ipeak_vccd_off_ma = 1000 * ipeak_vccd_off
echo "ipeak_vccd_off_ma = $&ipeak_vccd_off_ma"

* mean junction current once VDDA is up and before VCCD starts
meas tran iavg_vccd_off avg i(v.xlaser.vjunction) from=1.2u to=2u
let iavg_vccd_off_ma = 1000 * iavg_vccd_off
echo "iavg_vccd_off_ma = $&iavg_vccd_off_ma"

* last departure from within 1% of the final value, after VCCD reaches 90%
let vccd_ready = 2u + 0.9 * 1u
meas tran laser_final avg i(vlaser) from=4.9u to=5u
meas tran tail_final avg v(xdut.xdecision.tail) from=4.9u to=5u
meas tran sense_final avg i(vtester) from=4.9u to=5u
let laser_error = abs(i(vlaser) / laser_final - 1)
let tail_error = abs(v(xdut.xdecision.tail) / tail_final - 1)
let sense_error = abs(i(vtester) / sense_final - 1)
meas tran laser_settled when laser_error=0.01 cross=LAST
meas tran tail_settled when tail_error=0.01 cross=LAST
meas tran sense_settled when sense_error=0.01 cross=LAST
let settled = laser_settled
if tail_settled gt settled
  let settled = tail_settled
end
if sense_settled gt settled
  let settled = sense_settled
end
let settle_ns = 1e9 * (settled - vccd_ready)
if settle_ns lt 0
  let settle_ns = 0
end
echo "settle_ns = $&settle_ns"
let laser_final_ma = 1000 * laser_final
echo "laser_final_ma = $&laser_final_ma"
.endc
.end
