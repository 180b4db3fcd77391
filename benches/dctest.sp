Sublume DC test bench with the sequencer
.include benches/vcsel.spice
.include spice/sublume_top.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}
Vvpn vpn 0 {-0.4 + 0}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u

* Start Newton near the bias point
* From 0 V Newton fails on the receiver's tail, a current source into a wide pair near weak
* inversion, and ngspice falls back to a transient operating point. The tail sits about 1.3 V
* above the inputs. The reference and the output stage's bias lines are set too, because the
* output stage's wide sources start fully on from 0 V.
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

* tester clock and controls: test mode at 100 ns, a step at 900 ns and 1700 ns
Vclk clk_source 0 PULSE(0 {vccd} 5n 200p 200p 9.8n 20n)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 53n 0 53.2n {vccd})
Rrst rst_source rst_n 100
Vtest test_source 0 PWL(0 0 103n 0 103.2n {vccd})
Rtest test_source test_en 100
Vstep step_source 0 PWL(0 0 907n 0 907.2n {vccd} 1007n {vccd} 1007.2n 0
+ 1707n 0 1707.2n {vccd} 1807n {vccd} 1807.2n 0)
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
save i(vtester) i(vlaser) v(sense_valid) v(vccd)
tran 1n 2500n

* read each state once sense_valid is up, just before the next step
meas tran valid_bias find v(sense_valid) at=880n
meas tran valid_one find v(sense_valid) at=1680n
meas tran valid_zero find v(sense_valid) at=2480n
meas tran sense_bias avg i(vtester) from=800n to=880n
meas tran sense_one avg i(vtester) from=1600n to=1680n
meas tran sense_zero avg i(vtester) from=2400n to=2480n
meas tran laser_one avg i(vlaser) from=1600n to=1680n
meas tran laser_zero avg i(vlaser) from=2400n to=2480n
let logic_supply = v(vccd)[0]
let valid_states = (valid_bias gt 0.5 * logic_supply) + (valid_one gt 0.5 * logic_supply) + (valid_zero gt 0.5 * logic_supply)
let sense_bias_ua = 1e6 * sense_bias
let sense_one_ua = 1e6 * sense_one
let sense_zero_ua = 1e6 * sense_zero
let ratio_one = 20 * sense_one / laser_one
let ratio_zero = 20 * sense_zero / laser_zero
echo "valid_states = $&valid_states"
echo "sense_bias_ua = $&sense_bias_ua"
echo "sense_one_ua = $&sense_one_ua"
echo "sense_zero_ua = $&sense_zero_ua"
echo "sense_ratio_one = $&ratio_one"
echo "sense_ratio_zero = $&ratio_zero"
.endc
.end
