Sublume sense loop stability

* Supplies and reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Vpn vpn 0 {-0.4 + 0}
Iref vdda iref 100u

* Codes through 100 ohm, bias and modulation alike
* Bits 3 and 1 follow Vbits_ten and bits 2 and 0 follow Vbits_five, so that both low,
* the first high and both high give codes 0, 10 and 15.
Vbits_ten bits_ten 0 {vdd}
Vbits_five bits_five 0 0
Vlow low 0 0
Rb3 bits_ten b3 100
Rb2 bits_five b2 100
Rb1 bits_ten b1 100
Rb0 bits_five b0 100
Rm3 bits_ten m3 100
Rm2 bits_five m2 100
Rm1 bits_ten m1 100
Rm0 bits_five m0 100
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

* Tester on the sense pin
* A parametric unit forcing 1.2 V holds the pin only within its own loop bandwidth, far
* below this loop's crossover. Above it the pin sees the cable and the load board (about
* 1 m of 50 ohm coax at 100 pF/m, with the relay and trace, 330 pF) behind the force
* path's relay and trace resistance (50 ohm).
Vtester tester 0 1.2
Rtester tester sense 50
Ccable sense 0 330p

* Loop break at the amplifier input
* A large capacitor from an AC source forces the level-shifted replica voltage at AC and
* leaves the operating point alone. The follower's own gain is taken from the second run,
* where only the test current drives the loop.
Vinject inject 0 dc 0 ac 0
Cbreak inject xsense.shift_rep 1
Itest 0 xsense.replica dc 0 ac 0

.control
set num_threads=1
let worst = 1000
let crossings = 0
let margin = 0
let unity_mhz = 0
let dc_gain_db = 0
let peak_gain_db = 0

* Find the supply for the code and gate levels
op
let supply_now = v(vdda)
set supply_v = "$&supply_now"

* Return ratio for each code and forced state
* follower gain from the closed loop, the rest from the forced break
foreach code 0 10 15
  if $code = 0
    alter Vbits_ten dc = 0
    alter Vbits_five dc = 0
  end
  if $code = 10
    alter Vbits_ten dc = $supply_v
    alter Vbits_five dc = 0
  end
  if $code = 15
    alter Vbits_ten dc = $supply_v
    alter Vbits_five dc = $supply_v
  end
  foreach forced 1 0
    if $forced = 1
      set state = one
      alter Vpush_d dc = $supply_v
      alter Vpush_db dc = 0
      alter Vpull_d dc = $supply_v
      alter Vpull_db dc = 0
    else
      set state = zero
      alter Vpush_d dc = 0
      alter Vpush_db dc = $supply_v
      alter Vpull_d dc = 0
      alter Vpull_db dc = $supply_v
    end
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
    let dc_gain_db = gain_db[0]
    let peak_gain_db = vecmax(gain_db)
    echo "{$state}_code{$code}_dc_loop_gain_db = $&dc_gain_db"

    * Judge the margin only where the loop gain crosses unity
    if peak_gain_db gt 0
      meas ac unity when gain_db = 0 fall=last
      meas ac phase_at_unity find phase when gain_db = 0 fall=last
      let margin = 180 + phase_at_unity
      let unity_mhz = unity / 1e6
      echo "{$state}_code{$code}_phase_margin_deg = $&margin"
      echo "{$state}_code{$code}_unity_gain_mhz = $&unity_mhz"
      let worst = min(worst, margin)
      let crossings = crossings + 1
    else
      echo "{$state}_code{$code}_unity_gain_mhz = 0"
    end
  end
end

* Report the worst state, or nothing when no state regulates
echo "loops_with_crossover = $&crossings"
if crossings gt 0
  echo "phase_margin_deg = $&worst"
end
.endc

.end
