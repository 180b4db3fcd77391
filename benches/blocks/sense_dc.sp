Sublume sense current, forced one and forced zero

* Supplies and reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Vpn vpn 0 {-0.4 + 0}
Iref vdda iref 100u

* Codes 10 and 10 through 100 ohm
Vhigh high 0 {vdd}
Vlow low 0 0
Rb3 high b3 100
Rb2 low b2 100
Rb1 high b1 100
Rb0 low b0 100
Rm3 high m3 100
Rm2 low m2 100
Rm1 high m1 100
Rm0 low m0 100
Rhold low hold 100

* Gate lines, forced one first
Vpush_d push_d_src 0 {vdd}
Vpush_db push_db_src 0 0
Vpull_d pull_d_src 0 {vdd}
Vpull_db pull_db_src 0 0
Rpush_d push_d_src push_d 100
Rpush_db push_db_src push_db 100
Rpull_d pull_d_src pull_d 100
Rpull_db pull_db_src pull_db 100

Xbias iref b3 b2 b1 b0 m3 m2 m1 m0 hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias
Xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda vss vpn sublume_output
Xdummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp vdda vss vpn sublume_dummy_loop
Xsense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss sublume_sense
Xlaser out vpn light vcsel
.include benches/vcsel.spice

* Tester holding the sense pin
Vsense sense 0 1.2

.control
set num_threads=1

* Forced one
op
let supply_v = v(vdda)
let sense_one = 1e6 * i(Vsense)
let laser_one = 1000 * i(v.xlaser.vjunction)
let ratio_one = 100 * (20 * sense_one / (1000 * laser_one) - 1)
let out_one = v(out)
let replica_one = v(xsense.replica)
let gate_one = v(xsense.gate)
echo "sense_one_ua = $&sense_one"
echo "laser_one_ma = $&laser_one"
set laser_one_value = "$&laser_one"
echo "replica_error_one_pct = $&ratio_one"
echo "out_one_v = $&out_one"
echo "replica_one_v = $&replica_one"
echo "gate_one_v = $&gate_one"

* Forced zero
alter Vpush_d dc = 0
alter Vpush_db dc = $&supply_v
alter Vpull_d dc = 0
alter Vpull_db dc = $&supply_v
op
let sense_zero = 1e6 * i(Vsense)
let laser_zero = 1000 * i(v.xlaser.vjunction)
let ratio_zero = 100 * (20 * sense_zero / (1000 * laser_zero) - 1)
let out_zero = v(out)
let replica_zero = v(xsense.replica)
let gate_zero = v(xsense.gate)
let imod = $laser_one_value - laser_zero

echo "sense_zero_ua = $&sense_zero"
echo "imod_ma = $&imod"
echo "laser_zero_ma = $&laser_zero"
echo "replica_error_zero_pct = $&ratio_zero"
echo "out_zero_v = $&out_zero"
echo "replica_zero_v = $&replica_zero"
echo "gate_zero_v = $&gate_zero"
.endc

.end
