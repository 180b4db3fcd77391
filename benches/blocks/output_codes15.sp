Sublume output stage at codes 15 and 15

* Supplies and reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Vpn vpn 0 {-0.4 + 0}
Iref vdda iref 100u

* Codes 15 and 15 through 100 ohm
Vhigh high 0 {vdd}
Vlow low 0 0
Rcode high code 100
Rcontrol low control 100

* Gate lines, forced one first
Vpush_d push_d_src 0 {vdd}
Vpush_db push_db_src 0 0
Vpull_d pull_d_src 0 {vdd}
Vpull_db pull_db_src 0 0
Rpush_d push_d_src push_d 100
Rpush_db push_db_src push_db 100
Rpull_d pull_d_src pull_d 100
Rpull_db pull_db_src pull_db 100

Xbias iref code code code code code code code code control vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias
Xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda vss vpn sublume_output
Xdummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp vdda vss vpn sublume_dummy_loop
Xsense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss sublume_sense
Xlaser out vpn light vcsel
.include benches/vcsel.spice

* Tester holding the sense pin
Vsense sense 0 1.2

.control
set num_threads=1
let supply_v = 0
let state = 0
while state < 2
  op
  if state = 0
    let supply_v = v(vdda)
  end
  let laser = 1000 * i(v.xlaser.vjunction)
  let sense20 = 20000 * i(Vsense)
  let error = 100 * (sense20 / laser - 1)
  let switch_push = @m.xoutput.xpush_laser.msky130_fd_pr__pfet_g5v0d10v5[vds]
  let switch_pull = @m.xoutput.xpull_dummy.msky130_fd_pr__nfet_g5v0d10v5[vds]
  if state = 1
    let switch_push = @m.xoutput.xpush_dummy.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let switch_pull = @m.xoutput.xpull_laser.msky130_fd_pr__nfet_g5v0d10v5[vds]
  end
  let worst = 10
  let margin_sl_bias = @m.xoutput.xsl_bias.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xsl_bias.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_sl_bias)
  let margin_sl_mod = @m.xoutput.xsl_mod.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xsl_mod.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_sl_mod)
  let margin_sl_casc = @m.xoutput.xsl_casc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xsl_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_sl_casc)
  let margin_sd_bias = @m.xoutput.xsd_bias.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xsd_bias.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_sd_bias)
  let margin_sd_mod = @m.xoutput.xsd_mod.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xsd_mod.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_sd_mod)
  let margin_sd_casc = @m.xoutput.xsd_casc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xsd_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_sd_casc)
  let margin_push_tail = @m.xoutput.xpush_tail.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xpush_tail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_push_tail)
  let margin_push_casc = @m.xoutput.xpush_casc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xpush_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_push_casc)
  let margin_dummy = @m.xoutput.xdummy.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xoutput.xdummy.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_dummy)
  let margin_pull_tail = @m.xoutput.xpull_tail.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xoutput.xpull_tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_pull_tail)
  let margin_pull_casc = @m.xoutput.xpull_casc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xoutput.xpull_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let worst = min(worst, margin_pull_casc)
  * Dummy load loop
  let loop_worst = 10
  let margin_loop_rs_bias = @m.xdummy_loop.xrs_bias.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xrs_bias.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_rs_bias)
  let margin_loop_rs_mod = @m.xdummy_loop.xrs_mod.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xrs_mod.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_rs_mod)
  let margin_loop_rs_casc = @m.xdummy_loop.xrs_casc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xrs_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_rs_casc)
  let margin_loop_rp_tail = @m.xdummy_loop.xrp_tail.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xrp_tail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_rp_tail)
  let margin_loop_rp_casc = @m.xdummy_loop.xrp_casc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xrp_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_rp_casc)
  let margin_loop_rn_tail = @m.xdummy_loop.xrn_tail.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xrn_tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_rn_tail)
  let margin_loop_rn_casc = @m.xdummy_loop.xrn_casc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xrn_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_rn_casc)
  let margin_loop_copy = @m.xdummy_loop.xcopy_load.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xcopy_load.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_copy)
  let margin_loop_amp_tail = @m.xdummy_loop.xamp_tail.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xamp_tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_amp_tail)
  let margin_loop_in_copy = @m.xdummy_loop.xin_copy.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdummy_loop.xin_copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_in_copy)
  let margin_loop_load_copy = @m.xdummy_loop.xload_copy.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdummy_loop.xload_copy.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let loop_worst = min(loop_worst, margin_loop_load_copy)
  print margin_loop_rs_bias margin_loop_rs_mod margin_loop_rs_casc margin_loop_rp_tail margin_loop_rp_casc margin_loop_rn_tail margin_loop_rn_casc margin_loop_copy margin_loop_amp_tail margin_loop_in_copy margin_loop_load_copy
  let out_v = v(out)
  let dummy_v = v(xoutput.dummy)
  if state = 0
    echo "one_laser_ma = $&laser"
    echo "one_sense20_ma = $&sense20"
    echo "one_sense_error_pct = $&error"
    echo "one_out_v = $&out_v"
    echo "one_dummy_v = $&dummy_v"
    echo "one_push_switch_vds = $&switch_push"
    echo "one_pull_switch_vds = $&switch_pull"
    echo "one_min_margin_v = $&worst"
    echo "one_loop_min_margin_v = $&loop_worst"
    print margin_sl_bias margin_sl_mod margin_sl_casc margin_sd_bias margin_sd_mod margin_sd_casc margin_push_tail margin_push_casc margin_dummy margin_pull_tail margin_pull_casc
  else
    echo "zero_laser_ma = $&laser"
    echo "zero_sense20_ma = $&sense20"
    echo "zero_sense_error_pct = $&error"
    echo "zero_out_v = $&out_v"
    echo "zero_dummy_v = $&dummy_v"
    echo "zero_push_switch_vds = $&switch_push"
    echo "zero_pull_switch_vds = $&switch_pull"
    echo "zero_min_margin_v = $&worst"
    echo "zero_loop_min_margin_v = $&loop_worst"
    print margin_sl_bias margin_sl_mod margin_sl_casc margin_sd_bias margin_sd_mod margin_sd_casc margin_push_tail margin_push_casc margin_dummy margin_pull_tail margin_pull_casc
  end

  * Forced zero next
  alter Vpush_d dc = 0
  alter Vpush_db dc = $&supply_v
  alter Vpull_d dc = 0
  alter Vpull_db dc = $&supply_v
  let state = state + 1
end
.endc

.end
