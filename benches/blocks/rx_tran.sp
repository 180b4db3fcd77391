Receiver and decision stage, 1.25 Gb/s pattern

* Supplies and vbp reference
Vddrx vddrx 0 {vdd}
Vdddec vdddec 0 {vdd}
Vss vss 0 0
Iref vbp 0 50u
Xref vbp vbp vddrx vddrx sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Send 0011001110001010 three times after 20 ns at zero differential, 800 mVpp open circuit,
* 50 ohm a side
Vcm cm 0 {vcm}
.include $ROOT/build/stimuli/rx_word_1g25.spice
Rsp src_p in_p 50
Rsn src_n in_n 50

* Receiver and decision stage, force off
Xrx in_p in_n outp outn vbp vddrx vss sublume_rx
Xdec outp outn vbp vss vss vss vdddec push_d push_db pull_d pull_db vdddec vss sublume_decision

* Load the lines as the output stage and sense replica do
* 470 fF on each push line with its neutralising capacitors, 285 fF on each pull line
Cpush_d push_d 0 470f
Cpush_db push_db 0 470f
Cpull_d pull_d 0 285f
Cpull_db pull_db 0 285f

.param vcm = 1.2

.control
set num_threads=1
save push_d push_db pull_d pull_db i(vddrx) i(vdddec) vdddec outp outn
let tstop = 20n + 48 * ui + 2n
tran 5p $&tstop 0 10p

* Set levels and the window (third pattern period)
meas tran vdda find v(vdddec) at=1n
let lo = 0.2 * vdda
let hi = 0.8 * vdda
let mid = 0.5 * vdda
let window = 20n + 32 * ui
let window_end = window + 16 * ui

* Count output edges from 1.6 ns into the window, once the last edge of the previous period has
* passed the 1 to 1.8 ns latency, and before the window's first edge arrives.
let edges = window + 1.6n

* Measure edge times, 20-80%, worst of every edge in the window
let tr_worst = 0
let tf_worst = 0
foreach line push_d push_db pull_d pull_db
  let k = 1
  while k le 4
    meas tran trise trig v($line) val=$&lo rise=$&k td=$&edges targ v($line) val=$&hi rise=$&k td=$&edges
    meas tran tfall trig v($line) val=$&hi fall=$&k td=$&edges targ v($line) val=$&lo fall=$&k td=$&edges
    if trise gt tr_worst
      let tr_worst = trise
    end
    if tfall gt tf_worst
      let tf_worst = tfall
    end
    let k = k + 1
  end
end
let tr_ps = tr_worst * 1e12
let tf_ps = tf_worst * 1e12
echo "rise_20_80_ps = $&tr_ps"
echo "fall_20_80_ps = $&tf_ps"

* Measure pair offset and skew between the chains, from 50% times on the same data edge
foreach pair push pull
  let sum_rise = 0
  let sum_fall = 0
  let k = 1
  while k le 4
    meas tran tpr when v({$pair}_d)=$&mid rise=$&k td=$&edges
    meas tran tpf when v({$pair}_db)=$&mid fall=$&k td=$&edges
    meas tran tqr when v({$pair}_db)=$&mid rise=$&k td=$&edges
    meas tran tqf when v({$pair}_d)=$&mid fall=$&k td=$&edges
    let sum_rise = sum_rise + tpr - tpf
    let sum_fall = sum_fall + tqr - tqf
    let k = k + 1
  end
  let offset_ps = (sum_rise + sum_fall) / 8 * 1e12
  let skew_ps = abs(sum_rise - sum_fall) / 8 * 1e12
  echo "{$pair}_rise_lag_ps = $&offset_ps"
  echo "{$pair}_skew_ps = $&skew_ps"
end

* Find crossing levels of each pair, highest push and lowest pull
let push_cross = 0
let pull_cross = vdda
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
let push_cross_frac = push_cross / vdda
let pull_cross_frac = pull_cross / vdda
echo "push_cross_frac = $&push_cross_frac"
echo "pull_cross_frac = $&pull_cross_frac"

* Measure latency from the first rising data edge of the window
let tedge = window + 2 * ui + 50p
meas tran tline when v(push_d)=$&mid rise=1 td=$&edges
let latency = tline - tedge
let latency_ps = latency * 1e12
echo "latency_ps = $&latency_ps"

* Check the bits on push_d, first and third pattern periods
let pattern = vector(16)
compose pattern values 0 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0
foreach period 1 3
  let start = 20n + ($period - 1) * 16 * ui
  let errors = 0
  let i = 0
  while i lt 16
    let tsample = start + (i + 0.5) * ui + latency
    meas tran vs find v(push_d) at=$&tsample
    let bit = vs gt mid
    if bit ne pattern[i]
      let errors = errors + 1
    end
    let i = i + 1
  end
  echo "bit_errors_period$period = $&errors"
end

* Average supply currents, idle at zero differential and over the window
meas tran irx_idle avg i(vddrx) from=10n to=19n
meas tran idec_idle avg i(vdddec) from=10n to=19n
meas tran irx avg i(vddrx) from=$&window to=$&window_end
meas tran idec avg i(vdddec) from=$&window to=$&window_end
let rx_ma = -irx * 1000
let dec_ma = -idec * 1000
let dec_idle_ma = -idec_idle * 1000
echo "rx_ma = $&rx_ma"
echo "decision_ma = $&dec_ma"
echo "decision_idle_ma = $&dec_idle_ma"

* Measure the receiver's differential swing over the window
let rx_diff = v(outp) - v(outn)
meas tran rx_max max rx_diff from=$&window to=$&window_end
meas tran rx_min min rx_diff from=$&window to=$&window_end
let rx_swing_mv = (rx_max - rx_min) * 1000
echo "rx_swing_mv = $&rx_swing_mv"

* Compare the push and pull crossings on the same data edge
let pair_skew = 0
let k = 1
while k le 8
  meas tran tpush when v(push_d)=v(push_db) cross=$&k td=$&edges
  meas tran tpull when v(pull_d)=v(pull_db) cross=$&k td=$&edges
  let gap = abs(tpush - tpull)
  if gap gt pair_skew
    let pair_skew = gap
  end
  let k = k + 1
end
let pair_skew_ps = pair_skew * 1e12
echo "push_pull_skew_ps = $&pair_skew_ps"
.endc
.end
