Decision stage forcing with data running

* Supplies and vbp reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Iref vbp 0 50u
Xref vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Send the data pattern from 20 ns, 50 ohm a side
Vcm cm 0 1.2
Vinp sp cm pwl(
+ 0n 0 20n 0 20.05n -0.2 21.6n -0.2 21.7n 0.2 23.2n 0.2 23.3n -0.2 24.8n -0.2 24.9n 0.2
+ 27.2n 0.2 27.3n -0.2 29.6n -0.2 29.7n 0.2 30.4n 0.2 30.5n -0.2 31.2n -0.2 31.3n 0.2
+ 32n 0.2 32.1n -0.2 34.4n -0.2 34.5n 0.2 36n 0.2 36.1n -0.2 37.6n -0.2 37.7n 0.2 40n 0.2
+ 40.1n -0.2 42.4n -0.2 42.5n 0.2 43.2n 0.2 43.3n -0.2 44n -0.2 44.1n 0.2 44.8n 0.2
+ 44.9n -0.2 47.2n -0.2 47.3n 0.2 48.8n 0.2 48.9n -0.2 50.4n -0.2 50.5n 0.2 52.8n 0.2
+ 52.9n -0.2 55.2n -0.2 55.3n 0.2 56n 0.2 56.1n -0.2 56.8n -0.2 56.9n 0.2 57.6n 0.2
+ 57.7n -0.2)
Vinn sn cm pwl(
+ 0n 0 20n 0 20.05n 0.2 21.6n 0.2 21.7n -0.2 23.2n -0.2 23.3n 0.2 24.8n 0.2 24.9n -0.2
+ 27.2n -0.2 27.3n 0.2 29.6n 0.2 29.7n -0.2 30.4n -0.2 30.5n 0.2 31.2n 0.2 31.3n -0.2
+ 32n -0.2 32.1n 0.2 34.4n 0.2 34.5n -0.2 36n -0.2 36.1n 0.2 37.6n 0.2 37.7n -0.2 40n -0.2
+ 40.1n 0.2 42.4n 0.2 42.5n -0.2 43.2n -0.2 43.3n 0.2 44n 0.2 44.1n -0.2 44.8n -0.2
+ 44.9n 0.2 47.2n 0.2 47.3n -0.2 48.8n -0.2 48.9n 0.2 50.4n 0.2 50.5n -0.2 52.8n -0.2
+ 52.9n 0.2 55.2n 0.2 55.3n -0.2 56n -0.2 56.1n 0.2 56.8n 0.2 56.9n -0.2 57.6n -0.2
+ 57.7n 0.2)
Rsp sp in_p 50
Rsn sn in_n 50

* Force from 25 ns, force_data high until 40 ns, release at 55 ns
* Controls come from level shifters, so they are fed here with 200 ps edges through 1 kohm.
Vforce force_src 0 pwl(0 0 25n 0 25.2n {vdd} 55n {vdd} 55.2n 0)
Vfdata fdata_src 0 pwl(0 0 24n 0 24.2n {vdd} 40n {vdd} 40.2n 0)
Rforce force_src force 1k
Rfdata fdata_src force_data 1k

* Receiver and decision stage
Xrx in_p in_n outp outn vbp vdda vss sublume_rx
Xdec outp outn vbp force force_data vss vdda push_d push_db pull_d pull_db vdda vss sublume_decision

* Load the lines as the output stage and sense replica do
Cpush_d push_d 0 330f
Cpush_db push_db 0 330f
Cpull_d pull_d 0 250f
Cpull_db pull_db 0 250f

.control
set num_threads=1
save push_d push_db pull_d pull_db vdda
tran 5p 60n 0 20p
meas tran vsupply find v(vdda) at=1n

* Check the forced one, 27 to 40 ns
meas tran one_push_d min v(push_d) from=27n to=40n
meas tran one_pull_d min v(pull_d) from=27n to=40n
meas tran one_push_db max v(push_db) from=27n to=40n
meas tran one_pull_db max v(pull_db) from=27n to=40n
let forced_one_high_v = min(one_push_d, one_pull_d)
let forced_one_low_v = max(one_push_db, one_pull_db)
echo "forced_one_high_v = $&forced_one_high_v"
echo "forced_one_low_v = $&forced_one_low_v"

* Check the forced zero, 42 to 55 ns
meas tran zero_push_db min v(push_db) from=42n to=55n
meas tran zero_pull_db min v(pull_db) from=42n to=55n
meas tran zero_push_d max v(push_d) from=42n to=55n
meas tran zero_pull_d max v(pull_d) from=42n to=55n
let forced_zero_high_v = min(zero_push_db, zero_pull_db)
let forced_zero_low_v = max(zero_push_d, zero_pull_d)
echo "forced_zero_high_v = $&forced_zero_high_v"
echo "forced_zero_low_v = $&forced_zero_low_v"

* Check that data returns after release
meas tran released_edges_low min v(push_d) from=56n to=60n
meas tran released_edges_high max v(push_d) from=56n to=60n
let released_swing_v = released_edges_high - released_edges_low
echo "released_swing_v = $&released_swing_v"

* Hold a forced zero at DC
* A zero is chosen because the stage settles to a one on its own with zero input.
alter vforce dc = $&vsupply
alter vfdata dc = 0
op
let dc_zero_high_v = min(v(push_db), v(pull_db))
let dc_zero_low_v = max(v(push_d), v(pull_d))
echo "dc_zero_high_v = $&dc_zero_high_v"
echo "dc_zero_low_v = $&dc_zero_low_v"
.endc
.end
