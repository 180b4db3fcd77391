Sublume sense loop stability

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
Rbias_only low bias_only 100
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

Xbias iref b3 b2 b1 b0 m3 m2 m1 m0 bias_only hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias
Xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out vdda vss vpn sublume_output
Xsense push_db pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss sublume_sense
Xlaser out vpn light vcsel
.include benches/vcsel.spice

* Tester holding the sense pin
Vsense sense 0 1.2

* Loop break at the amplifier input
* A large capacitor from an AC source forces the level-shifted replica voltage at AC and
* leaves the operating point alone. The follower's own gain is taken from the second run,
* where only the test current drives the loop.
Vinject inject 0 dc 0 ac 0
Cbreak inject xsense.shift_rep 1
Itest 0 xsense.replica dc 0 ac 0

.control
set num_threads=1

* Return ratio for one state
* follower gain from the closed loop, the rest from the forced break
let state = 0
let worst = 1000
let supply_v = 0
while state < 2
  alter Cbreak = 1
  alter Vinject acmag = 1
  alter Itest acmag = 0
  ac dec 20 1k 10g
  let forward = v(xsense.replica) / v(xsense.shift_rep)
  set forced_plot = $curplot
  alter Cbreak = 1e-18
  alter Vinject acmag = 0
  alter Itest acmag = 1m
  ac dec 20 1k 10g
  let follower = v(xsense.shift_rep) / v(xsense.replica)
  let loop = -1 * {$forced_plot}.forward * follower
  let gain_db = db(loop)
  let phase = 180 * cph(loop) / pi
  meas ac unity when gain_db = 0 fall=1
  meas ac phase_at_unity find phase when gain_db = 0 fall=1
  meas ac dc_gain_db find gain_db at=1k
  let margin = 180 + phase_at_unity
  let unity_mhz = unity / 1e6
  if state = 0
    echo "one_phase_margin_deg = $&margin"
    echo "one_unity_gain_mhz = $&unity_mhz"
    echo "one_dc_loop_gain_db = $&dc_gain_db"
  else
    echo "zero_phase_margin_deg = $&margin"
    echo "zero_unity_gain_mhz = $&unity_mhz"
    echo "zero_dc_loop_gain_db = $&dc_gain_db"
  end
  let worst = min(worst, margin)
  if state = 0
    op
    let supply_v = v(vdda)
  end
  alter Vpush_d dc = 0
  alter Vpush_db dc = $&supply_v
  alter Vpull_d dc = 0
  alter Vpull_db dc = $&supply_v
  let state = state + 1
end
echo "phase_margin_deg = $&worst"
.endc

.end
