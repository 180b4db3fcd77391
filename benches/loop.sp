Threshold loop of the decision stage

* Supplies and vbp reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Iref vbp 0 50u
Xref vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Hold the receiver at zero differential, 50 ohm a side
Vcm cm 0 1.2
Rsp cm in_p 50
Rsn cm in_n 50
Xrx in_p in_n outp outn vbp vdda vss sublume_rx

* Decision stage, force off, lines loaded
Xdec outp outn vss vss push_d push_db pull_d pull_db vdda vss sublume_decision
Cpush_d push_d 0 150f
Cpush_db push_db 0 150f
Cpull_d pull_d 0 150f
Cpull_db pull_db 0 150f

* Inject a test current into the replica node
Itest 0 xdec.vth dc 0 ac 1

.control
set num_threads=1
op

* The replica's gate and drain are one node, so the loop is broken at its input by taking
* its transconductance out of the node admittance (Bode's return ratio). Every other load
* on vth, the replica's own capacitances included, stays in place.
let gm = @m.xdec.xrepn.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xdec.xrepp.msky130_fd_pr__pfet_g5v0d10v5[gm]
set gm_value = "$&gm"
ac dec 50 10k 10g
let rest = 1 / v(xdec.vth) - $gm_value
let loopgain = $gm_value / rest
let loop_db = db(loopgain)
let loop_deg = 180 / pi * cph(loopgain)
meas ac gain_dc_db find loop_db at=100k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
let unity_gain_mhz = unity_hz / 1e6
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
