VCCD detector trip points and static current

* Ramp VDDA first, then VCCD up and down
Vdda vdda 0 PWL(0 0 1u {vdd})
Vccd vccd_source 0 PWL(0 0 2u 0 4u 1.98 4.5u 1.98 6.5u 0)
Rccd vccd_source vccd 100
Vss vss 0 0

* Device under test
Xdetect vccd hold vdda vss sublume_vccd_ok

* Hold one level shifter, its input at a one, and load hold with ten more
Rin vccd in 1k
Xshift in out outb hold vccd vdda vss sublume_ls
Cout out 0 20f
Coutb outb 0 20f
Chold hold 0 25f

.control
set num_threads=1
tran 2n 7u
let supply = v(vdda)[length(v(vdda)) - 1]
let half = supply / 2

* Find the trip points on the VCCD ramps
meas tran hold_ramped find v(hold) at=1.5u
meas tran t_up when v(hold)=$&half fall=1 td=2u
meas tran t_down when v(hold)=$&half rise=1 td=4.2u
meas tran trip_up_v find v(vccd) at=t_up
meas tran trip_down_v find v(vccd) at=t_down
let hysteresis_mv = (trip_up_v - trip_down_v) * 1000

* Check that the shifter stays safe while VCCD is low
meas tran t_vccd_1v when v(vccd)=1.0 rise=1
meas tran out_absent max v(out) from=0 to=t_vccd_1v
let hold_ok = (hold_ramped gt 0.9 * supply) * (out_absent lt 0.1 * supply)

* Average the supply current with VCCD absent and present
meas tran idda_absent avg i(vdda) from=1.5u to=2u
meas tran idda_present avg i(vdda) from=4.1u to=4.5u
meas tran iccd_present avg i(vccd) from=4.1u to=4.5u
let absent_ua = abs(idda_absent) * 1e6
let present_ua = (abs(idda_present) + abs(iccd_present)) * 1e6

echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hold_ok = $&hold_ok"
echo "static_absent_ua = $&absent_ua"
echo "static_present_ua = $&present_ua"
.endc
.end
