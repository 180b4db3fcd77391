Sublume start-up with VCCD open
.include benches/vcsel.spice
.include spice/sublume_top.spice

* VDDA and the bench reference over 1 us, VCCD left open through 100 Mohm
Vdda vdda 0 PWL(0 0 1u {vdd})
Rvccd vccd 0 100meg
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 PWL(0 0 1u {vdd})
Iref ref_supply iref PWL(0 0 1u 100u)

* inputs idle at 1.2 V common mode
Vcm cm 0 1.2
Rsource_p cm in_p 50
Rsource_n cm in_n 50

* codes 10 and 10, forced one, all from the open VCCD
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
save i(v.xlaser.vjunction) v(xdut.hold) v(vccd) v(vdda)
tran 1n 4u

* VCCD must stay below the detector's trip point and hold must stay up
meas tran vccd_max max v(vccd) from=0 to=4u
meas tran hold_min min v(xdut.hold) from=1.2u to=4u
let supply = v(vdda)[length(v(vdda)) - 1]
let hold_min_frac = hold_min / supply

* junction current once VDDA is up
meas tran ipeak max i(v.xlaser.vjunction) from=0 to=4u
meas tran iavg avg i(v.xlaser.vjunction) from=1.2u to=4u
let ipeak_ma = 1000 * ipeak
let iavg_ua = 1e6 * iavg
echo "vccd_max = $&vccd_max"
echo "hold_min_frac = $&hold_min_frac"
echo "ipeak_ma = $&ipeak_ma"
echo "iavg_ua = $&iavg_ua"
.endc
.end
