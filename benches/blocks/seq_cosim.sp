Sequencer in d_cosim driving the level shifters

* Supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vss vss 0 0

* Tester clock and controls at VCCD levels, each through its source resistance
Vclk clk_source 0 PULSE(0 {vccd} 5n 200p 200p 9.8n 20n)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 53n 0 53.2n {vccd})
Rrst rst_source rst_n 100
Vtest test_source 0 PWL(0 0 107n 0 107.2n {vccd} 4007n {vccd} 4007.2n 0)
Rtest test_source test_en 100
Vstep step_source 0 PWL(0 0 1013n 0 1013.2n {vccd} 1113n {vccd} 1113.2n 0
+ 2013n 0 2013.2n {vccd} 2113n {vccd} 2113.2n 0 3013n 0 3013.2n {vccd} 3113n {vccd} 3113.2n 0)
Rstep step_source step 100

* Sample the tester inputs at half VCCD
Aclk [clk rst_n test_en step] [clk_d rst_n_d test_en_d step_d] to_logic
.model to_logic adc_bridge in_low={0.5 * vccd} in_high={0.5 * vccd} rise_delay=10p fall_delay=10p

* Run the sequencer in Icarus
Aseq [clk_d rst_n_d test_en_d step_d] [force_d force_data_d bias_only_d sense_valid_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sublume_seq.vvp"]

* Drive VCCD levels with real edges, then series resistors into the shifters
Aout [force_d force_data_d bias_only_d sense_valid_d] [force_v force_data_v bias_only_v sense_valid] to_vccd
.model to_vccd dac_bridge out_low=0 out_high={vccd} out_undef={0.5 * vccd} t_rise=200p t_fall=200p
Rforce force_v force_lv 500
Rforce_data force_data_v force_data_lv 500
Rbias_only bias_only_v bias_only_lv 500

* Hold the shifters while VCCD is absent
Xdetect vccd hold vdda vss sublume_vccd_ok

* Shift the test controls to VDDA
Xforce force_lv force force_b hold vccd vdda vss sublume_ls
Xforce_data force_data_lv force_data force_data_b hold vccd vdda vss sublume_ls
Xbias_only bias_only_lv bias_only bias_only_b hold vccd vdda vss sublume_ls

* Estimate the decision stage and bias inputs that the shifters drive
Cforce force 0 20f
Cforce_data force_data 0 20f
Cbias_only bias_only 0 20f

.control
set num_threads=1
save v(force) v(force_data) v(bias_only) v(sense_valid) v(vdda) v(vccd)
tran 1n 4400n
let supply = v(vdda)[0]
let logic_supply = v(vccd)[0]

* Read every VDDA-level output in each state as a fraction of its supply
meas tran bias_force find v(force) at=980n
meas tran bias_force_data find v(force_data) at=980n
meas tran bias_bias_only find v(bias_only) at=980n
meas tran bias_valid find v(sense_valid) at=980n
meas tran one_force find v(force) at=1980n
meas tran one_force_data find v(force_data) at=1980n
meas tran one_bias_only find v(bias_only) at=1980n
meas tran one_valid find v(sense_valid) at=1980n
meas tran zero_force find v(force) at=2980n
meas tran zero_force_data find v(force_data) at=2980n
meas tran zero_bias_only find v(bias_only) at=2980n
meas tran zero_valid find v(sense_valid) at=2980n
meas tran back_force find v(force) at=3980n
meas tran back_force_data find v(force_data) at=3980n
meas tran back_bias_only find v(bias_only) at=3980n
meas tran normal_force find v(force) at=4380n
meas tran normal_force_data find v(force_data) at=4380n
meas tran normal_bias_only find v(bias_only) at=4380n
meas tran normal_valid find v(sense_valid) at=4380n

* Time sense_valid from the step that entered forced one
meas tran valid_delay_t trig v(force_data) val=$&supply/2 rise=1 targ v(sense_valid) val=$&logic_supply/2 rise=2
let valid_cycles = valid_delay_t / 20n

* Score each state as 1 when every output has its level
let bias_ok = (bias_force gt 0.9 * supply) * (bias_force_data lt 0.1 * supply) * (bias_bias_only gt 0.9 * supply) * (bias_valid gt 0.5 * logic_supply)
let one_ok = (one_force gt 0.9 * supply) * (one_force_data gt 0.9 * supply) * (one_bias_only lt 0.1 * supply) * (one_valid gt 0.5 * logic_supply)
let zero_ok = (zero_force gt 0.9 * supply) * (zero_force_data lt 0.1 * supply) * (zero_bias_only lt 0.1 * supply) * (zero_valid gt 0.5 * logic_supply)
let back_ok = (back_force gt 0.9 * supply) * (back_force_data lt 0.1 * supply) * (back_bias_only gt 0.9 * supply)
let normal_ok = (normal_force lt 0.1 * supply) * (normal_force_data lt 0.1 * supply) * (normal_bias_only lt 0.1 * supply) * (normal_valid lt 0.5 * logic_supply)
let states_ok = bias_ok + one_ok + zero_ok + back_ok + normal_ok

echo "one_force_v = $&one_force"
echo "one_force_data_v = $&one_force_data"
echo "one_bias_only_v = $&one_bias_only"
echo "zero_force_v = $&zero_force"
echo "zero_force_data_v = $&zero_force_data"
echo "zero_bias_only_v = $&zero_bias_only"
echo "bias_force_v = $&bias_force"
echo "bias_force_data_v = $&bias_force_data"
echo "bias_bias_only_v = $&bias_bias_only"
echo "normal_force_v = $&normal_force"
echo "normal_force_data_v = $&normal_force_data"
echo "normal_bias_only_v = $&normal_bias_only"
echo "valid_cycles = $&valid_cycles"
echo "states_ok = $&states_ok"
.endc
.end
