Level shifter delay, hold and static current

* Supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vss vss 0 0

* Drive the input and hold through real source impedances
Vin in_source 0 PWL(0 0 2n 0 2.2n {vccd} 9n {vccd} 9.2n 0 20n 0 20.2n {vccd} 24n {vccd} 24.2n 0
+ 30n 0 30.2n {vccd} 50n {vccd} 50.2n 0)
Rin in_source in 500
Vhold hold_source 0 PWL(0 0 22n 0 22.2n {vdd} 45n {vdd} 45.2n 0)
Rhold hold_source hold 500

* Device under test, loaded by the next stage's gates
Xshift in out outb hold vccd vdda vss sublume_ls
Cout out 0 20f
Coutb outb 0 20f

.control
set num_threads=1
tran 5p 52n
let supply = v(vdda)[0]
let half_in = v(vccd)[0] / 2
let half_out = supply / 2

* Measure delays from the input's midpoint
meas tran out_rise_t trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran out_fall_t trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran outb_fall_t trig v(in) val=$&half_in rise=1 targ v(outb) val=$&half_out fall=1
meas tran outb_rise_t trig v(in) val=$&half_in fall=1 targ v(outb) val=$&half_out rise=1
let delay_ns = max(max(out_rise_t, out_fall_t), max(outb_fall_t, outb_rise_t)) * 1e9
let out_rise_ns = out_rise_t * 1e9
let out_fall_ns = out_fall_t * 1e9
let outb_rise_ns = outb_rise_t * 1e9
let outb_fall_ns = outb_fall_t * 1e9

* Check hold while the input toggles
meas tran out_hold max v(out) from=25n to=45n
meas tran outb_hold min v(outb) from=25n to=45n
meas tran out_released find v(out) at=49n
let hold_ok = (out_hold lt 0.1 * supply) * (outb_hold gt 0.9 * supply) * (out_released gt 0.9 * supply)

* Average the supply current where nothing switches
meas tran idda_high avg i(vdda) from=8n to=9n
meas tran idda_low avg i(vdda) from=18n to=19.5n
meas tran idda_hold avg i(vdda) from=40n to=44n
meas tran iccd_high avg i(vccd) from=8n to=9n
meas tran iccd_low avg i(vccd) from=18n to=19.5n
let static_na = max(max(abs(idda_high), abs(idda_low)), max(abs(idda_hold), max(abs(iccd_high), abs(iccd_low)))) * 1e9

echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_ns = $&delay_ns"
echo "hold_ok = $&hold_ok"
echo "static_na = $&static_na"
.endc
.end
