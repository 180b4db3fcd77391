Sublume DC test transitions bench with the sequencer
.include benches/vcsel.spice
.include spice/sublume_top.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u

* Start Newton near the bias point
* The receiver's tail sits about 1.3 V above the inputs, and the output stage's wide sources start
* fully on from 0 V, so both are set as in the dctest bench.
.nodeset v(xdut.xrx.tail)=2.5
.nodeset v(iref)=1.0 v(xdut.vb_bias)={vdd - 1.4} v(xdut.vb_mod)={vdd - 1.4} v(xdut.vb_pull)=1.1

* inputs idle at 1.2 V common mode
Vcm cm 0 1.2
Rsource_p cm in_p 50
Rsource_n cm in_n 50

* codes 10 and 10
Rbias3 vccd bias_code3 1k
Rbias2 bias_code2 0 1k
Rbias1 vccd bias_code1 1k
Rbias0 bias_code0 0 1k
Rmod3 vccd mod_code3 1k
Rmod2 mod_code2 0 1k
Rmod1 vccd mod_code1 1k
Rmod0 mod_code0 0 1k

* tester clock and controls
* test_en rises at 203 and 1363 ns and falls at 1163 and 2883 ns, step rises at 403, 763, 963,
* 1563, 2323 and 2683 ns, and rst_n is asserted from 1923 to 2123 ns. Each forced one is given
* 360 ns, because the modulation current took about 200 ns to come back after bias only (tt, the
* circuits of commit 30b9882).
Vclk clk_source 0 PULSE(0 {vccd} 5n 200p 200p 9.8n 20n)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 53n 0 53.2n {vccd} 1923n {vccd} 1923.2n 0 2123n 0 2123.2n {vccd})
Rrst rst_source rst_n 100
Vtest test_source 0 PWL(0 0 203n 0 203.2n {vccd} 1163n {vccd} 1163.2n 0
+ 1363n 0 1363.2n {vccd} 2883n {vccd} 2883.2n 0)
Rtest test_source test_en 100
Vstep step_source 0 PWL(0 0 403n 0 403.2n {vccd} 503n {vccd} 503.2n 0
+ 763n 0 763.2n {vccd} 863n {vccd} 863.2n 0
+ 963n 0 963.2n {vccd} 1063n {vccd} 1063.2n 0
+ 1563n 0 1563.2n {vccd} 1663n {vccd} 1663.2n 0
+ 2323n 0 2323.2n {vccd} 2423n {vccd} 2423.2n 0
+ 2683n 0 2683.2n {vccd} 2783n {vccd} 2783.2n 0)
Rstep step_source step 100

* sequencer in Icarus, sampled and driven at VCCD levels
Aclk [clk rst_n test_en step] [clk_d rst_n_d test_en_d step_d] to_logic
.model to_logic adc_bridge in_low={0.5 * vccd} in_high={0.5 * vccd} rise_delay=10p fall_delay=10p
Aseq [clk_d rst_n_d test_en_d step_d] [force_d force_data_d bias_only_d sense_valid_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sublume_seq.vvp"]
Aout [force_d force_data_d bias_only_d sense_valid_d] [force_v force_data_v bias_only_v sense_valid] to_vccd
.model to_vccd dac_bridge out_low=0 out_high={vccd} out_undef={0.5 * vccd} t_rise=200p t_fall=200p
Rforce force_v force 500
Rforce_data force_data_v force_data 500
Rbias_only bias_only_v bias_only 500

* tester holds SENSE at 1.2 V, laser on OUT
Vtester sense 0 1.2
Vlaser out anode 0
xlaser anode vpn light vcsel

xdut in_p in_n iref bias_code3 bias_code2 bias_code1 bias_code0
+ mod_code3 mod_code2 mod_code1 mod_code0 force force_data bias_only out sense signal_detect
+ vdda vccd 0 vpn sublume_top
Csignal_detect signal_detect 0 50f

.control
set num_threads=1
save i(v.xlaser.vjunction) v(force) v(force_data) v(bias_only)
tran 10p 3090n 0 50p

* settled forced one and forced zero, the last 50 ns of the first of each
meas tran settled_one avg i(v.xlaser.vjunction) from=713n to=763n
meas tran settled_zero avg i(v.xlaser.vjunction) from=913n to=963n
let one_ma = 1000 * settled_one
let zero_ma = 1000 * settled_zero
let swing_ma = one_ma - zero_ma
echo "trans_one_ma = $&one_ma"
echo "trans_zero_ma = $&zero_ma"

* least and peak junction current from each change to the next
* The states are n (normal), bo (bias only), f1 (forced one) and f0 (forced zero). The samples
* outside a window are moved 1 A out of the way, so that the extremes need no measure that could
* fail.
let junction = i(v.xlaser.vjunction)
compose edges values 203n 403n 763n 963n 1163n 1363n 1563n 1923n 2123n 2323n 2683n 2883n 3083n
let index = 0
let lowest = 1
let highest = 0
foreach name n_to_bo bo_to_f1 f1_to_f0 f0_to_bo bo_to_n n_to_bo_again bo_to_f1_again f1_to_n_reset n_to_bo_release bo_to_f1_release f1_to_f0_release f0_to_n
  let outside = (time lt edges[index]) + (time gt edges[index + 1])
  let low = vecmin(junction + outside)
  let high = vecmax(junction - outside)
  let low_ma = 1000 * low
  let high_ma = 1000 * high
  echo "min_{$name}_ma = $&low_ma"
  echo "peak_{$name}_ma = $&high_ma"
  let lowest = min(lowest, low)
  let highest = max(highest, high)
  let index = index + 1
end

* worst over every change
let trans_min_junction_ma = 1000 * lowest
let trans_peak_pct = 100 * (1000 * highest - one_ma) / swing_ma
echo "trans_min_junction_ma = $&trans_min_junction_ma"
echo "trans_peak_pct = $&trans_peak_pct"
rusage time

wrdata junction.txt i(v.xlaser.vjunction)
wrdata controls.txt v(force) v(force_data) v(bias_only)
.endc
.end
