Sublume dummy load levels against the laser, forced one and forced zero

* Supplies and reference
Vdda vdda 0 {vdd}
Vloop_supply loop_supply 0 {vdd}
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

* The loop has its own supply source so that its current can be read
Xbias iref b3 b2 b1 b0 m3 m2 m1 m0 hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias
Xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda vss vpn sublume_output
Xsense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss sublume_sense
Xdummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp loop_supply vss vpn sublume_dummy_loop
Xlaser out vpn light vcsel
.include benches/vcsel.spice

* Tester holding the sense pin
Vsense sense 0 1.2

.control
set num_threads=1

* Forced one, the laser at the one and the dummy at the zero current
echo "forced one"
op
let supply_v = v(vdda)
set supply_value = "$&supply_v"
let laser = 1000 * i(v.xlaser.vjunction)
let dummy_current = 1000 * @m.xoutput.xdummy.msky130_fd_pr__pfet_g5v0d10v5[id]
let power = -1000 * i(Vloop_supply) * supply_v
let copy_error = 1000 * (v(xdummy_loop.copy) - v(out))
let headroom = supply_v - v(load_well)
let reverse = v(load_well) - v(xoutput.dummy)
let margin_tail = @m.xdummy_loop.xamp_tail.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xamp_tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_load = @m.xdummy_loop.xload_copy.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xload_copy.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_input = @m.xdummy_loop.xin_copy.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xin_copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin = min(margin_tail, min(margin_load, margin_input))
print margin_tail margin_load margin_input
let out_level = v(out)
let dummy_level = v(xoutput.dummy)
let well = v(load_well)
set out_one_value = "$&out_level"
set dummy_one_value = "$&dummy_level"
echo "one_laser_ma = $&laser"
echo "one_dummy_ma = $&dummy_current"
echo "one_out_v = $&out_level"
echo "one_well_v = $&well"
echo "one_copy_error_mv = $&copy_error"
echo "one_well_headroom_v = $&headroom"
echo "one_well_reverse_v = $&reverse"
echo "one_amplifier_margin_v = $&margin"
echo "one_loop_power_mw = $&power"

* Forced zero
echo "forced zero"
alter Vpush_d dc = 0
alter Vpush_db dc = $supply_value
alter Vpull_d dc = 0
alter Vpull_db dc = $supply_value
op
let supply_v = v(vdda)
let laser = 1000 * i(v.xlaser.vjunction)
let dummy_current = 1000 * @m.xoutput.xdummy.msky130_fd_pr__pfet_g5v0d10v5[id]
let power = -1000 * i(Vloop_supply) * supply_v
let copy_error = 1000 * (v(xdummy_loop.copy) - v(out))
let headroom = supply_v - v(load_well)
let reverse = v(load_well) - v(xoutput.dummy)
let margin_tail = @m.xdummy_loop.xamp_tail.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xamp_tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_load = @m.xdummy_loop.xload_copy.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xload_copy.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_input = @m.xdummy_loop.xin_copy.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xin_copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin = min(margin_tail, min(margin_load, margin_input))
print margin_tail margin_load margin_input
let well = v(load_well)
let out_level = v(out)
echo "zero_laser_ma = $&laser"
echo "zero_dummy_ma = $&dummy_current"
echo "zero_out_v = $&out_level"
echo "zero_well_v = $&well"
echo "zero_copy_error_mv = $&copy_error"
echo "zero_well_headroom_v = $&headroom"
echo "zero_well_reverse_v = $&reverse"
echo "zero_amplifier_margin_v = $&margin"
echo "zero_loop_power_mw = $&power"

* Dummy levels against the laser at the same current
* The laser's level depends on its current alone, so OUT of the other state is its level at the
* dummy's present current.
let one_dummy_error = 1000 * ($dummy_one_value - v(out))
let zero_dummy_error = 1000 * (v(xoutput.dummy) - $out_one_value)
echo "one_dummy_error_mv = $&one_dummy_error"
echo "zero_dummy_error_mv = $&zero_dummy_error"
.endc

.end
