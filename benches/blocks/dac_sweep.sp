Sublume DAC transfer, codes 0 to 15
.include benches/vcsel.spice
.include spice/sublume_top.spice

* Window of each state
* Code 0 is read first in bias only and forced one, while every bias line is still off from
* the supply ramp. Codes then step down from 15 to 0 in bias only and again in forced one,
* one window a code, and every current is averaged over the last 50 ns of its window.
* Stepping up from code 0 left the low codes unsettled, because the bias lines then slew on a
* few tens of uA. Code 0 reached from code 1 decays only slowly, so it is printed apart.
* Forced one at code 15, entered from bias only at code 0, needs about 350 ns at tt to come
* within 0.1%, which sets the window.
.param window = 500n
.param first = 1300n

* supplies and reference, ramped from zero as in the imod bench
Vdda vdda 0 PWL(0 0 100n {vdd})
Vvccd vccd 0 PWL(0 0 100n 0 200n {vccd})
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 PWL(0 0 100n {vdd})
Iref ref_supply iref PWL(0 0 100n 100u)

* inputs idle at 1.2 V common mode
Vcm cm 0 1.2
Rsource_p cm in_p 50
Rsource_n cm in_n 50

* Step both codes together
* Bit k of the code is the complement of bit k of the window count from first, and a second
* source in series holds every bit at 0 until first.
Vbit0 bit0 hold0 PULSE({vccd} 0 {first + window} 1n 1n {window - 1n} {2 * window})
Vbit1 bit1 hold1 PULSE({vccd} 0 {first + 2 * window} 1n 1n {2 * window - 1n} {4 * window})
Vbit2 bit2 hold2 PULSE({vccd} 0 {first + 4 * window} 1n 1n {4 * window - 1n} {8 * window})
Vbit3 bit3 hold3 PULSE({vccd} 0 {first + 8 * window} 1n 1n {8 * window - 1n} {16 * window})
Vhold0 hold0 0 PWL(0 {-vccd} {first - 1n} {-vccd} {first} 0)
Vhold1 hold1 0 PWL(0 {-vccd} {first - 1n} {-vccd} {first} 0)
Vhold2 hold2 0 PWL(0 {-vccd} {first - 1n} {-vccd} {first} 0)
Vhold3 hold3 0 PWL(0 {-vccd} {first - 1n} {-vccd} {first} 0)
Rbias3 bit3 bias_code3 1k
Rbias2 bit2 bias_code2 1k
Rbias1 bit1 bias_code1 1k
Rbias0 bit0 bias_code0 1k
Rmod3 bit3 mod_code3 1k
Rmod2 bit2 mod_code2 1k
Rmod1 bit1 mod_code1 1k
Rmod0 bit0 mod_code0 1k

* bias only, forced one at code 0, then 16 windows of each
Rforce vccd force 1k
Vforce_data data_source 0 PWL(0 0 {first - window} 0 {first - window + 1n} {vccd}
+ {first} {vccd} {first + 1n} 0 {first + 16 * window} 0 {first + 16 * window + 1n} {vccd})
Rforce_data data_source force_data 1k
Vbias_only only_source 0 PWL(0 {vccd} {first - window} {vccd} {first - window + 1n} 0
+ {first} 0 {first + 1n} {vccd} {first + 16 * window} {vccd} {first + 16 * window + 1n} 0)
Rbias_only only_source bias_only 1k

* tester on SENSE, laser on OUT
Vtester sense 0 1.2
Vlaser out anode 0
xlaser anode vpn light vcsel

xdut in_p in_n iref bias_code3 bias_code2 bias_code1 bias_code0
+ mod_code3 mod_code2 mod_code1 mod_code0 force force_data bias_only out sense signal_detect
+ vdda vccd 0 vpn sublume_top
Csignal_detect signal_detect 0 50f

* Use Gear integration
* With the trapezoidal rule and 2 ns steps the laser's series inductance rang from step to step
* by about 10 uA, in opposite phase on OUT and SENSE.
.option method=gear

.control
set num_threads=1
save i(vlaser) i(vtester)
tran 1n 17300n 0 2n

* Read each window, and how far it still moved over its last 100 ns
let window = 500n
let first = 1300n
let settle = 0
let settle_window = 0
let count = -2
while count lt 32
  let stop = first + (count + 1) * window
  let start = stop - 50n
  let early = stop - 100n
  meas tran laser avg i(vlaser) from=$&start to=$&stop
  meas tran laser_early avg i(vlaser) from=$&early to=$&start
  meas tran tester avg i(vtester) from=$&start to=$&stop
  let laser_ma = 1000 * laser
  let sense_ua = 1e6 * tester
  let moved = 1e6 * abs(laser - laser_early)
  if count = -2
    echo "bias_only_ma_0 = $&laser_ma"
    echo "sense_bias_ua_0 = $&sense_ua"
  end
  if count = -1
    echo "forced_one_ma_0 = $&laser_ma"
    echo "sense_one_ua_0 = $&sense_ua"
  end
  if count ge 0 & count lt 15
    let code = 15 - count
    echo "bias_only_ma_$&code = $&laser_ma"
    echo "sense_bias_ua_$&code = $&sense_ua"
  end
  if count = 15
    echo "bias_only_after_one_ma = $&laser_ma"
  end
  if count ge 16 & count lt 31
    let code = 31 - count
    echo "forced_one_ma_$&code = $&laser_ma"
    echo "sense_one_ua_$&code = $&sense_ua"
  end
  if count = 31
    echo "forced_one_after_one_ma = $&laser_ma"
  end
  if count ne 15 & count ne 31 & moved gt settle
    let settle = moved
    let settle_window = count
  end
  let count = count + 1
end
echo "settle_ua = $&settle"
echo "settle_window = $&settle_window"
.endc
.end
