Sublume line edges with the real output stage

* Supplies and reference
Vdda vdda 0 {vdd}
Vdddec vdddec 0 {vdd}
Vss vss 0 0
Vpn vpn 0 {-0.4 + 0}
Iref vdda iref 100u

* Codes 10 and 10, normal mode, through 100 ohm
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
Rforce low force 100
Rforce_data low force_data 100

* Send 0011001110001010 three times from 4 ns, 800 mVpp open circuit, 50 ohm a side
Vcm cm 0 {vcm}
Vinp sp cm pwl(
+ 0n 0 3.95n 0 4.05n -0.2 5.55n -0.2 5.65n 0.2 7.15n 0.2 7.25n -0.2 8.75n -0.2 8.85n 0.2
+ 11.15n 0.2 11.25n -0.2 13.55n -0.2 13.65n 0.2 14.35n 0.2 14.45n -0.2 15.15n -0.2 15.25n 0.2
+ 15.95n 0.2 16.05n -0.2 18.35n -0.2 18.45n 0.2 19.95n 0.2 20.05n -0.2 21.55n -0.2 21.65n 0.2
+ 23.95n 0.2 24.05n -0.2 26.35n -0.2 26.45n 0.2 27.15n 0.2 27.25n -0.2 27.95n -0.2 28.05n 0.2
+ 28.75n 0.2 28.85n -0.2 31.15n -0.2 31.25n 0.2 32.75n 0.2 32.85n -0.2 34.35n -0.2 34.45n 0.2
+ 36.75n 0.2 36.85n -0.2 39.15n -0.2 39.25n 0.2 39.95n 0.2 40.05n -0.2 40.75n -0.2 40.85n 0.2
+ 41.55n 0.2 41.65n -0.2)
Vinn sn cm pwl(
+ 0n 0 3.95n 0 4.05n 0.2 5.55n 0.2 5.65n -0.2 7.15n -0.2 7.25n 0.2 8.75n 0.2 8.85n -0.2
+ 11.15n -0.2 11.25n 0.2 13.55n 0.2 13.65n -0.2 14.35n -0.2 14.45n 0.2 15.15n 0.2 15.25n -0.2
+ 15.95n -0.2 16.05n 0.2 18.35n 0.2 18.45n -0.2 19.95n -0.2 20.05n 0.2 21.55n 0.2 21.65n -0.2
+ 23.95n -0.2 24.05n 0.2 26.35n 0.2 26.45n -0.2 27.15n -0.2 27.25n 0.2 27.95n 0.2 28.05n -0.2
+ 28.75n -0.2 28.85n 0.2 31.15n 0.2 31.25n -0.2 32.75n -0.2 32.85n 0.2 34.35n 0.2 34.45n -0.2
+ 36.75n -0.2 36.85n 0.2 39.15n 0.2 39.25n -0.2 39.95n -0.2 40.05n 0.2 40.75n 0.2 40.85n -0.2
+ 41.55n -0.2 41.65n 0.2)
Rsp sp in_p 50
Rsn sn in_n 50

* Channel with the decision stage on its own supply
Xbias iref b3 b2 b1 b0 m3 m2 m1 m0 hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias
Xrx in_p in_n rx_p rx_n vbp vdda vss sublume_rx
Xdec rx_p rx_n vbp force force_data vss vdddec push_d push_db pull_d pull_db vdddec vss sublume_decision
Xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda vss vpn sublume_output
Xdummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp vdda vss vpn sublume_dummy_loop
Xsense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss sublume_sense
Xlaser out vpn light vcsel
.include benches/vcsel.spice

* Tester holding the sense pin
Vsense sense 0 1.2

.param vcm = 1.2

.control
set num_threads=1
save push_d push_db pull_d pull_db light vdddec i(vdddec) i(v.xlaser.vjunction)
tran 5p 43.6n

* Set the window (third pattern period)
meas tran vsupply find v(vdddec) at=1n
let ui = 800p
let window = 29.6n
let edges = window + 1.2 * ui

* Take each line's own levels
foreach line push_d push_db pull_d pull_db
  meas tran top max v($line) from=$&edges to=43.6n
  meas tran bottom min v($line) from=$&edges to=43.6n
  let mid_{$line} = (top + bottom) / 2
  let lo_{$line} = bottom + 0.2 * (top - bottom)
  let hi_{$line} = bottom + 0.8 * (top - bottom)
  let swing = top - bottom
  echo "{$line}_swing_v = $&swing"
end

* Measure line edges, 20-80%, worst of every edge in the window
let rise_worst = 0
let fall_worst = 0
foreach line push_d push_db
  let lo = lo_{$line}
  let hi = hi_{$line}
  let k = 1
  while k le 4
    meas tran trise trig v($line) val=$&lo rise=$&k td=$&edges targ v($line) val=$&hi rise=$&k td=$&edges
    meas tran tfall trig v($line) val=$&hi fall=$&k td=$&edges targ v($line) val=$&lo fall=$&k td=$&edges
    let rise_worst = max(rise_worst, trise)
    let fall_worst = max(fall_worst, tfall)
    let k = k + 1
  end
end
let push_rise_ps = rise_worst * 1e12
let push_fall_ps = fall_worst * 1e12
echo "push_rise_ps = $&push_rise_ps"
echo "push_fall_ps = $&push_fall_ps"

* Measure the pull lines the same way
let rise_worst = 0
let fall_worst = 0
foreach line pull_d pull_db
  let lo = lo_{$line}
  let hi = hi_{$line}
  let k = 1
  while k le 4
    meas tran trise trig v($line) val=$&lo rise=$&k td=$&edges targ v($line) val=$&hi rise=$&k td=$&edges
    meas tran tfall trig v($line) val=$&hi fall=$&k td=$&edges targ v($line) val=$&lo fall=$&k td=$&edges
    let rise_worst = max(rise_worst, trise)
    let fall_worst = max(fall_worst, tfall)
    let k = k + 1
  end
end
let pull_rise_ps = rise_worst * 1e12
let pull_fall_ps = fall_worst * 1e12
echo "pull_rise_ps = $&pull_rise_ps"
echo "pull_fall_ps = $&pull_fall_ps"

* Compare the chains from 50% times on the same data edge
foreach pair push pull
  let mid_true = mid_{$pair}_d
  let mid_comp = mid_{$pair}_db
  let sum_rise = 0
  let sum_fall = 0
  let k = 1
  while k le 4
    meas tran tpr when v({$pair}_d)=$&mid_true rise=$&k td=$&edges
    meas tran tpf when v({$pair}_db)=$&mid_comp fall=$&k td=$&edges
    meas tran tqr when v({$pair}_db)=$&mid_comp rise=$&k td=$&edges
    meas tran tqf when v({$pair}_d)=$&mid_true fall=$&k td=$&edges
    let sum_rise = sum_rise + tpr - tpf
    let sum_fall = sum_fall + tqr - tqf
    let k = k + 1
  end
  let lag_ps = (sum_rise + sum_fall) / 8 * 1e12
  let skew_ps = abs(sum_rise - sum_fall) / 8 * 1e12
  echo "{$pair}_rise_lag_ps = $&lag_ps"
  echo "{$pair}_skew_ps = $&skew_ps"
end

* Compare the leading pull line with the leading push line
let sum_offset = 0
let k = 1
while k le 4
  meas tran tpull when v(pull_d)=$&mid_pull_d rise=$&k td=$&edges
  meas tran tpush when v(push_db)=$&mid_push_db fall=$&k td=$&edges
  let sum_offset = sum_offset + tpull - tpush
  meas tran tpull when v(pull_db)=$&mid_pull_db rise=$&k td=$&edges
  meas tran tpush when v(push_d)=$&mid_push_d fall=$&k td=$&edges
  let sum_offset = sum_offset + tpull - tpush
  let k = k + 1
end
let pull_offset_ps = sum_offset / 8 * 1e12
echo "pull_offset_ps = $&pull_offset_ps"

* Find crossing levels, highest push and lowest pull
let push_cross = 0
let pull_cross = vsupply
let k = 1
while k le 8
  meas tran tx when v(push_d)=v(push_db) cross=$&k td=$&edges
  meas tran vx find v(push_d) at=tx
  if vx gt push_cross
    let push_cross = vx
  end
  meas tran tx when v(pull_d)=v(pull_db) cross=$&k td=$&edges
  meas tran vx find v(pull_d) at=tx
  if vx lt pull_cross
    let pull_cross = vx
  end
  let k = k + 1
end
echo "push_cross_v = $&push_cross"
echo "pull_cross_v = $&pull_cross"

* Take the light levels from the 111 and 000 runs, delayed by the latency
meas tran light_max max v(light) from=$&window to=43.6n
meas tran light_min min v(light) from=$&window to=43.6n
let light_mid = (light_max + light_min) / 2
let data_edge = window + 6 * ui
meas tran tlight when v(light)=$&light_mid rise=1 td=$&data_edge
let latency = tlight - data_edge
let t_one = data_edge + 2.5 * ui + latency
let t_zero = data_edge + 5.5 * ui + latency
meas tran light_one find v(light) at=$&t_one
meas tran light_zero find v(light) at=$&t_zero
let low10 = light_zero + 0.1 * (light_one - light_zero)
let high90 = light_zero + 0.9 * (light_one - light_zero)

* Measure optical edges followed by at least one equal bit, worst of two each
let rise_a_start = window + 2 * ui + latency - 0.5 * ui
let rise_b_start = window + 6 * ui + latency - 0.5 * ui
let fall_a_start = window + 4 * ui + latency - 0.5 * ui
let fall_b_start = window + 9 * ui + latency - 0.5 * ui
meas tran rise_a trig v(light) val=$&low10 rise=1 td=$&rise_a_start targ v(light) val=$&high90 rise=1 td=$&rise_a_start
meas tran rise_b trig v(light) val=$&low10 rise=1 td=$&rise_b_start targ v(light) val=$&high90 rise=1 td=$&rise_b_start
meas tran fall_a trig v(light) val=$&high90 fall=1 td=$&fall_a_start targ v(light) val=$&low10 fall=1 td=$&fall_a_start
meas tran fall_b trig v(light) val=$&high90 fall=1 td=$&fall_b_start targ v(light) val=$&low10 fall=1 td=$&fall_b_start
let tr_ps = 1e12 * max(rise_a, rise_b)
let tf_ps = 1e12 * max(fall_a, fall_b)
let asym_pct = 200 * abs(tr_ps - tf_ps) / (tr_ps + tf_ps)
let latency_ps = 1e12 * latency
echo "tr_ps = $&tr_ps"
echo "tf_ps = $&tf_ps"
echo "asym_pct = $&asym_pct"
echo "latency_ps = $&latency_ps"

* Report the overshoot of the light above the one level
let overshoot_pct = 100 * (light_max - light_one) / (light_one - light_zero)
echo "overshoot_pct = $&overshoot_pct"

* Find the least junction current over the window
meas tran junction_min min i(v.xlaser.vjunction) from=$&window to=43.6n
let min_junction_ma = 1000 * junction_min
echo "min_junction_ma = $&min_junction_ma"

* Average the decision stage supply current over the window
meas tran idec avg i(vdddec) from=$&window to=42.4n
let decision_ma = -1000 * idec
echo "decision_ma = $&decision_ma"
.endc

.end
