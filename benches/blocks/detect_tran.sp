Signal detector on the receiver, bursts and amplitude ramp
.include $ROOT/build/stimuli/detect_bursts.spice

* Ramp VDDA over 1 us with idle inputs
* The operating point is then taken with every supply at zero, so start-up is part of the run.
Vddrx vddrx 0 PWL(0 0 1u {vdd})
Vdddet vdddet 0 PWL(0 0 1u {vdd})
Vccd vccd 0 {vccd}
Vss vss 0 0

* Bias the receiver's vbp from a bench diode
Iref vbp 0 PWL(0 0 0.5u 0 1u 50u)
Xref vbp vbp vddrx vddrx sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Add the 625 MHz clock, 0 to 400 mVpp at the pins and back over 2.4 us
Vclock clock 0 PULSE(-1 1 2.8u 100p 100p 700p 1.6n)
Venvelope envelope 0 PWL(0 0 2.8u 0 4.0u 0.2 5.2u 0)

* Drive both pins from 50 ohm
Vcm cm 0 {vcm}
Bsource_p src_p 0 V = v(cm) + v(data) + v(clock) * v(envelope)
Bsource_n src_n 0 V = v(cm) - v(data) - v(clock) * v(envelope)
Rsource_p src_p in_p 50
Rsource_n src_n in_n 50

* Receiver into the detector
* 20 fF a side stands for the decision stage's input.
Xrx in_p in_n rx_p rx_n vbp vddrx vss sublume_rx
Cdecision_p rx_p 0 20f
Cdecision_n rx_n 0 20f
* Power-on hold released from the start, so the ramp shows the detector's own start-up
Xdet rx_p rx_n vbp vss detect signal_detect vccd vdddet vss sublume_detect
Cdetect detect 0 5f
Csignal signal_detect 0 50f

.param vcm = 1.2

.control
set num_threads=1
save detect signal_detect rx_p rx_n in_p in_n envelope vdddet vccd i(vdddet)
tran 20p 5.6u 0 20p

* Digitise both outputs at half their supply
* The 50 mV floor keeps the first femtovolts of the supply ramp from counting as a level.
let detect_high = v(detect) gt 0.5 * v(vdddet) + 0.05
let signal_high = v(signal_detect) gt 0.5 * v(vccd) + 0.05
let points = length(time)
let last = points - 1
let before = points - 2
let window_time = time[0,$&before]
let detect_steps = abs(detect_high[1,$&last] - detect_high[0,$&before])
let signal_steps = abs(signal_high[1,$&last] - signal_high[0,$&before])

* Count transitions against one rise and one fall a burst
* Windows: start-up and idle, 1.25 Gb/s burst, 2.5 Gb/s burst, amplitude ramp
let window_start = vector(4)
let window_stop = vector(4)
let expected = vector(4)
compose window_start values 0 1.5u 2.2u 2.8u
compose window_stop values 1.5u 2.2u 2.8u 5.6u
compose expected values 0 2 2 2
let detect_glitches = 0
let signal_glitches = 0
let k = 0
while k lt 4
  let inside = (window_time ge window_start[k]) * (window_time lt window_stop[k])
  let detect_count = mean(detect_steps * inside) * (points - 1)
  let signal_count = mean(signal_steps * inside) * (points - 1)
  let detect_glitches = detect_glitches + abs(detect_count - expected[k])
  let signal_glitches = signal_glitches + abs(signal_count - expected[k])
  let k = k + 1
end
echo "detect_glitches = $&detect_glitches"
echo "signal_detect_glitches = $&signal_glitches"

* Time assert and deassert of each burst
* The first sample past each edge is taken, so a missing edge reads 1 s.
let data_start = vector(2)
let data_stop = vector(2)
compose data_start values 1.5u 2.2u
compose data_stop values 1.7032u 2.3016u
let assert_worst = 0
let deassert_worst = 0
let deassert_least = 1
let k = 0
while k lt 2
  let rising = detect_high * (time ge data_start[k]) * (time lt data_stop[k])
  let assert_time = vecmin(time * rising + (1 - rising)) - data_start[k]
  let falling = (1 - detect_high) * (time ge data_stop[k]) * (time lt data_stop[k] + 0.49u)
  let deassert_time = vecmin(time * falling + (1 - falling)) - data_stop[k]
  let assert_worst = max(assert_worst, assert_time)
  let deassert_worst = max(deassert_worst, deassert_time)
  let deassert_least = min(deassert_least, deassert_time)
  let assert_ns = assert_time * 1e9
  let deassert_ns = deassert_time * 1e9
  if k eq 0
    echo "assert_1g25_ns = $&assert_ns"
    echo "deassert_1g25_ns = $&deassert_ns"
  else
    echo "assert_2g5_ns = $&assert_ns"
    echo "deassert_2g5_ns = $&deassert_ns"
  end
  let k = k + 1
end
let assert_ns = assert_worst * 1e9
let deassert_ns = deassert_worst * 1e9
let deassert_min_ns = deassert_least * 1e9
echo "assert_ns = $&assert_ns"
echo "deassert_ns = $&deassert_ns"
echo "deassert_min_ns = $&deassert_min_ns"

* Scale the envelope to the pins from the ramp's top
let pins = v(in_p) - v(in_n)
let pin_top = vecmax(pins * (time ge 3.99u) * (time le 4.01u))
let pin_ratio = pin_top / (2 * 0.2)

* Read the thresholds on the ramp
* Each level is taken where detect crosses, the receiver's output over the three clock periods before it.
let up = detect_high * (time ge 2.8u) * (time lt 4.0u)
let assert_at = vecmin(time * up + (1 - up))
let down = (1 - detect_high) * (time ge 4.0u)
let deassert_at = vecmin(time * down + (1 - down))
let rx_difference = v(rx_p) - v(rx_n)
foreach edge assert deassert
  let at = {$edge}_at
  let envelope_at = vecmax(v(envelope) * (time eq at))
  let pins_mvpp = 2 * 2 * envelope_at * pin_ratio * 1000
  let window = (time ge at - 4.8n) * (time le at)
  let rx_top = vecmax(rx_difference * window - 10 * (1 - window))
  let rx_bottom = vecmin(rx_difference * window + 10 * (1 - window))
  let rx_mvpp = (rx_top - rx_bottom) * 1000
  echo "{$edge}_mvpp = $&pins_mvpp"
  echo "{$edge}_rx_mvpp = $&rx_mvpp"
end

* Read the receiver's idle offset before the first burst
let idle_window = (time ge 1.3u) * (time lt 1.5u)
let rx_offset_mv = mean((v(rx_p) - v(rx_n)) * idle_window) / mean(idle_window) * 1000
echo "rx_offset_mv = $&rx_offset_mv"

* Average the detector's supply current, idle and with data
meas tran idle_current avg i(vdddet) from=1.3u to=1.5u
meas tran data_current avg i(vdddet) from=1.55u to=1.7u
let detect_current_ua = max(-idle_current, -data_current) * 1e6
echo "detect_current_ua = $&detect_current_ua"
.endc
.end
