VDDA power-on hold trip points and delay

* Ramp VDDA up in 1 us, down in 50 us, then up again in 50 us
Vdda vdda 0 PWL(0 0 1u {vdd} 4u {vdd} 54u 0 58u 0 108u {vdd} 116u {vdd})
Vabsent absent 0 0

* Device under test, hold loaded with eleven level shifters and the bias block
Xdut absent 0 0 hold force_out data_out vdda 0 sublume_por
Chold hold 0 60f

.control
set num_threads=1
save v(vdda) v(hold) v(xdut.level) v(xdut.timer) i(vdda)
tran 5n 116u
let level_rel = v(xdut.level) - 0.5 * v(vdda)
let hold_rel = v(hold) - 0.5 * v(vdda)
let hold_frac = v(hold) / (v(vdda) + 1e-3)

* Time the delay on the fast ramp
meas tran t_vdda_low when v(vdda)=1.5 rise=1
meas tran t_level_fast when level_rel=0 rise=1 td=$&t_vdda_low
meas tran t_release_fast when hold_rel=0 fall=1 td=$&t_vdda_low
let held_until = t_release_fast - 20n
meas tran hold_held_frac min hold_frac from=$&t_vdda_low to=$&held_until
let delay_fast_ns = 1e9 * (t_release_fast - t_level_fast)
let release_after_90_ns = 1e9 * (t_release_fast - 0.9u)
meas tran trip_fast_v find v(vdda) at=t_level_fast

* Find the falling trip point and the reset time
meas tran t_level_down when level_rel=0 fall=1 td=4u
meas tran t_hold_up when hold_rel=0 rise=1 td=4u
meas tran trip_down_v find v(vdda) at=t_level_down
let reset_ns = 1e9 * (t_hold_up - t_level_down)

* Find the rising trip point and the delay on the slow ramp
meas tran t_vdda_low5 when v(vdda)=1.5 rise=1 td=58u
meas tran t_level_up when level_rel=0 rise=1 td=$&t_vdda_low5
meas tran t_release when hold_rel=0 fall=1 td=$&t_vdda_low5
meas tran trip_up_v find v(vdda) at=t_level_up
meas tran release_v find v(vdda) at=t_release
let delay_slow_ns = 1e9 * (t_release - t_level_up)
let hysteresis_mv = 1000 * (trip_up_v - trip_down_v)

* Average the static current once released
meas tran idda avg i(vdda) from=110u to=116u
let static_ua = 1e6 * abs(idda)

echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "release_v = $&release_v"
echo "delay_fast_ns = $&delay_fast_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "release_after_90_ns = $&release_after_90_ns"
echo "reset_ns = $&reset_ns"
echo "hold_held_frac = $&hold_held_frac"
echo "static_ua = $&static_ua"
.endc
.end
