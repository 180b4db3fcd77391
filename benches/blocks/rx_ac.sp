Receiver gain and bandwidth into the decision stage

* Supplies and vbp reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Iref vbp 0 50u
Xref vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Drive differentially from 50 ohm a side
Vcm cm 0 1.0
Vinp sp cm dc 0 ac 0.5
Vinn sn cm dc 0 ac -0.5
Rsp sp in_p 50
Rsn sn in_n 50

* Load the receiver with the decision stage
Xrx in_p in_n outp outn vbp vdda vss sublume_rx
Xdec outp outn vbp vss vss vss vdda push_d push_db pull_d pull_db vdda vss sublume_decision
Cpush_d push_d 0 470f
Cpush_db push_db 0 470f
Cpull_d pull_d 0 285f
Cpull_db pull_db 0 285f

.control
set num_threads=1
foreach vcm 10 14
  let vcm_volts = $vcm / 10
  alter vcm dc = vcm_volts
  op
  let tail_vds = v(vdda) - v(xrx.tail)
  let out_cm = (v(outp) + v(outn)) / 2
  let rx_ma = -i(vdda) * 1000
  echo "tail_vds_vcm$vcm = $&tail_vds"
  echo "out_cm_vcm$vcm = $&out_cm"
  ac dec 40 10k 20g
  let gain = mag(v(outp) - v(outn)) / mag(v(in_p) - v(in_n))
  meas ac gain_dc find gain at=10meg
  let corner = gain_dc / sqrt(2)
  meas ac bw_hz when gain = corner fall=1
  let bw_ghz = bw_hz / 1e9
  echo "gain_vcm$vcm = $&gain_dc"
  echo "bw_ghz_vcm$vcm = $&bw_ghz"
end

.endc
.end
