Sublume dummy load loop start-up and state change

* VDDA and the reference over 1 us
Vdda vdda 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Vpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 PWL(0 0 1u {vdd})
Iref ref_supply iref PWL(0 0 1u 100u)

* Codes 10 and 10 from VDDA through 100 ohm
Vlow low 0 0
Rb3 vdda b3 100
Rb2 low b2 100
Rb1 vdda b1 100
Rb0 low b0 100
Rm3 vdda m3 100
Rm2 low m2 100
Rm1 vdda m1 100
Rm0 low m0 100
Rhold low hold 100

* Gate lines, forced one from the ramp, forced zero from 6 us
* The switch sources are VCVS of VDDA, so that the lines follow the ramp.
Eone one 0 vdda 0 1
Vstep step 0 PWL(0 0 6u 0 6.01u 1)
Bpush_d push_d_src 0 V = v(one) * (1 - v(step))
Bpush_db push_db_src 0 V = v(one) * v(step)
Rpush_d push_d_src push_d 100
Rpush_db push_db_src push_db 100
Rpull_d push_d_src pull_d 100
Rpull_db push_db_src pull_db 100

Xbias iref b3 b2 b1 b0 m3 m2 m1 m0 hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias
Xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda vss vpn sublume_output
Xsense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss sublume_sense
Xdummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp vdda vss vpn sublume_dummy_loop
Xlaser out vpn light vcsel
.include benches/vcsel.spice

* Tester holding the sense pin
Vsense sense 0 1.2

.control
set num_threads=1
save v(load_well) v(out) v(xdummy_loop.copy) v(xoutput.dummy) v(vdda)
tran 2n 12u uic
echo "ramp done"

* Settling of the well after VDDA reaches 90%, and after the change to forced zero
meas tran well_one avg v(load_well) from=5.8u to=6u
meas tran well_zero avg v(load_well) from=11.8u to=12u
let one_error = abs(v(load_well) - well_one) * (time lt 6u)
let zero_error = abs(v(load_well) - well_zero) * (time gt 6u)
meas tran one_settled when one_error=5m cross=LAST
meas tran zero_settled when zero_error=5m cross=LAST
let startup_settle_ns = 1e9 * (one_settled - 0.9u)
let state_settle_ns = 1e9 * (zero_settled - 6u)
echo "startup_settle_ns = $&startup_settle_ns"
echo "state_settle_ns = $&state_settle_ns"
echo "one_well_v = $&well_one"
echo "zero_well_v = $&well_zero"

* Copy against OUT at the end of each state
let copy_error = v(xdummy_loop.copy) - v(out)
meas tran one_copy_error avg copy_error from=5.8u to=6u
meas tran zero_copy_error avg copy_error from=11.8u to=12u
let one_copy_error_mv = 1000 * one_copy_error
let zero_copy_error_mv = 1000 * zero_copy_error
echo "one_copy_error_mv = $&one_copy_error_mv"
echo "zero_copy_error_mv = $&zero_copy_error_mv"

* Least reverse bias of the load's well against its source
let reverse = v(load_well) - v(xoutput.dummy)
meas tran least_reverse min reverse from=0 to=12u
echo "least_well_reverse_v = $&least_reverse"
.endc

.end
