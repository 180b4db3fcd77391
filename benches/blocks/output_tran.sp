Sublume output stage at 1.25 Gb/s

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

* Gate lines, pattern 0011001110001010 from 2 ns, 0.8 ns bits, 100 ps edges
* The falling push line and the rising pull line lead by 60 ps.
Vpush_d push_d_src 0 PWL(0.000n 0 3.580n 0 3.680n {vdd} 5.120n {vdd} 5.220n 0 6.780n 0 6.880n {vdd} 9.120n {vdd} 9.220n 0 11.580n 0 11.680n {vdd} 12.320n {vdd} 12.420n 0 13.180n 0 13.280n {vdd} 13.920n {vdd} 14.020n 0)
Vpush_db push_db_src 0 PWL(0.000n {vdd} 3.520n {vdd} 3.620n 0 5.180n 0 5.280n {vdd} 6.720n {vdd} 6.820n 0 9.180n 0 9.280n {vdd} 11.520n {vdd} 11.620n 0 12.380n 0 12.480n {vdd} 13.120n {vdd} 13.220n 0 13.980n 0 14.080n {vdd})
Vpull_d pull_d_src 0 PWL(0.000n 0 3.520n 0 3.620n {vdd} 5.180n {vdd} 5.280n 0 6.720n 0 6.820n {vdd} 9.180n {vdd} 9.280n 0 11.520n 0 11.620n {vdd} 12.380n {vdd} 12.480n 0 13.120n 0 13.220n {vdd} 13.980n {vdd} 14.080n 0)
Vpull_db pull_db_src 0 PWL(0.000n {vdd} 3.580n {vdd} 3.680n 0 5.120n 0 5.220n {vdd} 6.780n {vdd} 6.880n 0 9.120n 0 9.220n {vdd} 11.580n {vdd} 11.680n 0 12.320n 0 12.420n {vdd} 13.180n {vdd} 13.280n 0 13.920n 0 14.020n {vdd})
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
save light out xoutput.dummy xoutput.pull_src xoutput.push_src i(Vdda) i(Vpn) i(v.xlaser.vjunction)
tran 5p 15.2n

* Levels from the middle of the 111 and 000 runs
meas tran light_one find v(light) at=8.8n
meas tran light_zero find v(light) at=11.2n
meas tran laser_one find i(v.xlaser.vjunction) at=8.8n
meas tran laser_zero find i(v.xlaser.vjunction) at=11.2n
let low10 = light_zero + 0.1 * (light_one - light_zero)
let high90 = light_zero + 0.9 * (light_one - light_zero)

* Edges followed by two equal bits
meas tran rise_a trig v(light) val=$&low10 td=3.3n rise=1 targ v(light) val=$&high90 td=3.3n rise=1
meas tran rise_b trig v(light) val=$&low10 td=6.5n rise=1 targ v(light) val=$&high90 td=6.5n rise=1
meas tran fall_a trig v(light) val=$&high90 td=4.9n fall=1 targ v(light) val=$&low10 td=4.9n fall=1
meas tran fall_b trig v(light) val=$&high90 td=8.9n fall=1 targ v(light) val=$&low10 td=8.9n fall=1
let tr = 1e12 * max(rise_a, rise_b)
let tf = 1e12 * max(fall_a, fall_b)
let asym = 200 * abs(tr - tf) / (tr + tf)

* Overshoot above the one level and the least junction current after the first edge
meas tran light_max max v(light) from=3.3n to=15n
meas tran junction_min min i(v.xlaser.vjunction) from=3.3n to=15n
let overshoot = 100 * (light_max - light_one) / (light_one - light_zero)
let junction_min_ma = 1000 * junction_min

* Supply and dummy node
meas tran dummy_min min v(xoutput.dummy) from=2n to=15n
meas tran dummy_one find v(xoutput.dummy) at=8.8n
meas tran idd_mean avg i(Vdda) from=2n to=14.8n
meas tran idd_max max i(Vdda) from=2.4n to=14.8n
meas tran idd_min min i(Vdda) from=2.4n to=14.8n
meas tran idd_one find i(Vdda) at=8.8n
meas tran idd_zero find i(Vdda) at=11.2n
meas tran ipn_mean avg i(Vpn) from=2n to=14.8n

* Common-source levels in each state, and the dummy node against OUT in the other state
* The pull node settles near the drain of its conducting switch, so a dummy low level above OUT's
* zero level leaves charge on the pull hold capacitor that must leave through OUT at each fall.
meas tran out_one find v(out) at=8.8n
meas tran out_zero find v(out) at=11.2n
meas tran dummy_zero find v(xoutput.dummy) at=11.2n
meas tran pull_src_one find v(xoutput.pull_src) at=8.8n
meas tran pull_src_zero find v(xoutput.pull_src) at=11.2n
meas tran push_src_one find v(xoutput.push_src) at=8.8n
meas tran push_src_zero find v(xoutput.push_src) at=11.2n
let pull_src_step = 1000 * (pull_src_one - pull_src_zero)
let push_src_step = 1000 * (push_src_one - push_src_zero)
let dummy_low_offset = 1000 * (dummy_one - out_zero)
let dummy_high_offset = 1000 * (dummy_zero - out_one)

let laser_one_ma = 1000 * laser_one
let laser_zero_ma = 1000 * laser_zero
let idd_ma = -1000 * idd_mean
let idd_one_ma = -1000 * idd_one
let idd_zero_ma = -1000 * idd_zero
let idd_pp_ma = 1000 * (idd_max - idd_min)
let ipn_ma = 1000 * ipn_mean
echo "laser_one_ma = $&laser_one_ma"
echo "laser_zero_ma = $&laser_zero_ma"
echo "light_one_mw = $&light_one"
echo "light_zero_mw = $&light_zero"
echo "tr_ps = $&tr"
echo "tf_ps = $&tf"
echo "asym_pct = $&asym"
echo "overshoot_pct = $&overshoot"
echo "min_junction_ma = $&junction_min_ma"
echo "dummy_min_v = $&dummy_min"
echo "dummy_one_v = $&dummy_one"
echo "idd_ma = $&idd_ma"
echo "idd_one_ma = $&idd_one_ma"
echo "idd_zero_ma = $&idd_zero_ma"
echo "idd_pp_ma = $&idd_pp_ma"
echo "ipn_ma = $&ipn_ma"
echo "pull_src_step_mv = $&pull_src_step"
echo "push_src_step_mv = $&push_src_step"
echo "dummy_low_offset_mv = $&dummy_low_offset"
echo "dummy_high_offset_mv = $&dummy_high_offset"
.endc

.end
