Sublume start-up with VCCD first
.include benches/vcsel.spice
.include spice/sublume_top.spice

* VCCD over 1 us, then VDDA and the bench reference 1 us later
Vvccd vccd 0 PWL(0 0 1u {vccd})
Vdda vdda 0 PWL(0 0 2u 0 3u {vdd})
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 PWL(0 0 2u 0 3u {vdd})
Iref ref_supply iref PWL(0 0 2u 0 3u 100u)

* inputs idle at 1.2 V common mode
Vcm cm 0 1.2
Rsource_p cm in_p 50
Rsource_n cm in_n 50

* codes 10 and 10, normal mode, all from VCCD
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
save i(vlaser) i(v.xlaser.vjunction) v(xdut.xdecision.tail) v(xdut.hold) i(vtester) v(vccd) v(vdda)
tran 1n 6u 0 0.2n

* hold must be low once VCCD is up, before VDDA starts
meas tran hold_before_vdda max v(xdut.hold) from=1.5u to=2u

* peak junction current while VDDA rises and after it is up
meas tran ipeak_ramp max i(v.xlaser.vjunction) from=2u to=3u
meas tran ipeak_after max i(v.xlaser.vjunction) from=3u to=6u
meas tran tpeak_after max_at i(v.xlaser.vjunction) from=3u to=6u
let ipeak_ramp_ma = 1000 * ipeak_ramp
let ipeak_after_ma = 1000 * ipeak_after
let tpeak_after_ns = 1e9 * (tpeak_after - 3u)
echo "hold_before_vdda = $&hold_before_vdda"
echo "ipeak_ramp_ma = $&ipeak_ramp_ma"
echo "ipeak_after_ma = $&ipeak_after_ma"
echo "tpeak_after_ns = $&tpeak_after_ns"

* release of hold after VDDA reaches 90%
let hold_rel = v(xdut.hold) - 0.5 * v(vdda)
meas tran t_release when hold_rel=0 fall=1 td=2.5u
let release_ns = 1e9 * (t_release - 2.9u)
echo "release_ns = $&release_ns"

* last departure from within 1% of the final value, after VDDA reaches 90%
let vdda_ready = 2u + 0.9 * 1u
meas tran laser_final avg i(vlaser) from=5.9u to=6u
meas tran tail_final avg v(xdut.xdecision.tail) from=5.9u to=6u
meas tran sense_final avg i(vtester) from=5.9u to=6u
let laser_error = abs(i(vlaser) / laser_final - 1)
let tail_error = abs(v(xdut.xdecision.tail) / tail_final - 1)
let sense_error = abs(i(vtester) / sense_final - 1)
meas tran laser_settled when laser_error=0.01 cross=LAST
meas tran tail_settled when tail_error=0.01 cross=LAST
meas tran sense_settled when sense_error=0.01 cross=LAST
let laser_settle_ns = 1e9 * (laser_settled - vdda_ready)
let tail_settle_ns = 1e9 * (tail_settled - vdda_ready)
let sense_settle_ns = 1e9 * (sense_settled - vdda_ready)
let settled = laser_settled
if tail_settled gt settled
  let settled = tail_settled
end
if sense_settled gt settled
  let settled = sense_settled
end
let settle_ns = 1e9 * (settled - vdda_ready)
if settle_ns lt 0
  let settle_ns = 0
end
echo "laser_settle_ns = $&laser_settle_ns"
echo "tail_settle_ns = $&tail_settle_ns"
echo "sense_settle_ns = $&sense_settle_ns"
echo "settle_ns = $&settle_ns"
let laser_final_ma = 1000 * laser_final
echo "laser_final_ma = $&laser_final_ma"

* peak junction current from the start of the VDDA ramp, above the one of codes 10
* The channel settles to the squelched zero with idle inputs, so the one and the zero are the
* specified 6.17 and 1.83 mA.
let ipeak_ma = ipeak_ramp_ma
if ipeak_after_ma gt ipeak_ma
  let ipeak_ma = ipeak_after_ma
end
let overshoot_pct = 100 * (ipeak_ma - 6.17) / (6.17 - 1.83)
echo "ipeak_ma = $&ipeak_ma"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
