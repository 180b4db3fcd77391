#!/usr/bin/env tclsh
# Model bench

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_fit.tcl]

proc bench_stop {message} {
    puts stderr "model: $message"
    exit 1
}

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        bench_stop "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set ui 0.8e-9
set idle 20e-9
set codes {10 5}

# Write the input bits from 50 ohm a side with 100 ps edges
#   The pair sits at zero differential until the idle time. Returns the two PWL lists.
proc input_pwl {bits ui idle} {
    set points [list 0 0]
    set level 0.0
    set time $idle
    foreach bit $bits {
        set target [expr {$bit ? 0.2 : -0.2}]
        if {$target != $level} {
            lappend points [expr {$time - 50e-12}] $level [expr {$time + 50e-12}] $target
            set level $target
        }
        set time [expr {$time + $ui}]
    }
    set true {}
    set complement {}
    foreach {time value} $points {
        append true [format " %.6g %.6g" $time $value]
        append complement [format " %.6g %.6g" $time [expr {-$value}]]
    }
    return [list $true $complement]
}

# Write the characterisation deck
#   One ngspice run holds every analysis, because loading the kit's models costs about 12 s.
#   The edges come from the data path in normal mode at the nominal codes, with four equal bits
#   before each edge and at least four after it. The levels come from forced and bias-only states at two code pairs, each its
#   own operating point, because a code or BIAS_ONLY change settles over tens of ns on the bias
#   lines.
set bits {0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0}
set rise_input [expr {$idle + 12 * $ui}]
set fall_input [expr {$idle + 16 * $ui}]
set edge_stop [expr {$idle + [llength $bits] * $ui + 0.4e-9}]
lassign [input_pwl $bits $ui $idle] data_true data_complement

set states {
    one   {force_on 1 data_on 1 only_on 0}
    zero  {force_on 1 data_on 0 only_on 0}
    bias  {force_on 1 data_on 0 only_on 1}
}
set level_runs ""
foreach code $codes {
    foreach {state setting} $states {
        append level_runs "alterparam bias_code=$code\nalterparam mod_code=$code\n"
        foreach {name value} $setting {
            append level_runs "alterparam $name=$value\n"
        }
        append level_runs "reset\ntran 20p 3n\n"
        append level_runs "meas tran laser_early avg i(vlaser) from=1n to=2n\n"
        append level_runs "meas tran laser_late avg i(vlaser) from=2n to=3n\n"
        append level_runs "meas tran sense_late avg i(vtester) from=2n to=3n\n"
        append level_runs "echo \"laser_${state}_$code = \$&laser_late\"\n"
        append level_runs "echo \"early_${state}_$code = \$&laser_early\"\n"
        append level_runs "echo \"sense_${state}_$code = \$&sense_late\"\n"
    }
}

set deck [string map [list \
    @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
    @DATA_TRUE@ $data_true @DATA_COMPLEMENT@ $data_complement \
    @RISE@ $rise_input @FALL@ $fall_input @STOP@ $edge_stop @LEVEL_RUNS@ $level_runs] {Sublume model characterisation
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/vcsel.spice"
.include "@ROOT@/spice/sublume_top.spice"

.param bias_code=10 mod_code=10 force_on=0 data_on=0 only_on=0

* supplies and reference
Vdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}
Vvpn vpn 0 -0.4
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 100u

* start Newton near the bias point, as in the prbs bench
.nodeset v(xdut.xrx.tail)=2.5
.nodeset v(iref)=1.0 v(xdut.vb_bias)={vdd - 1.4} v(xdut.vb_mod)={vdd - 1.4} v(xdut.vb_pull)=1.1

* data from 50 ohm per side
Vcm cm 0 1.2
Vdata_p src_p cm PWL(@DATA_TRUE@)
Vdata_n src_n cm PWL(@DATA_COMPLEMENT@)
Rsource_p src_p in_p 50
Rsource_n src_n in_n 50

* codes and test controls through 1k
Vbias3 bias3 0 {vccd * floor(bias_code / 8)}
Vbias2 bias2 0 {vccd * (floor(bias_code / 4) - 2 * floor(bias_code / 8))}
Vbias1 bias1 0 {vccd * (floor(bias_code / 2) - 2 * floor(bias_code / 4))}
Vbias0 bias0 0 {vccd * (bias_code - 2 * floor(bias_code / 2))}
Vmod3 mod3 0 {vccd * floor(mod_code / 8)}
Vmod2 mod2 0 {vccd * (floor(mod_code / 4) - 2 * floor(mod_code / 8))}
Vmod1 mod1 0 {vccd * (floor(mod_code / 2) - 2 * floor(mod_code / 4))}
Vmod0 mod0 0 {vccd * (mod_code - 2 * floor(mod_code / 2))}
Vforce force_source 0 {vccd * force_on}
Vforce_data data_source 0 {vccd * data_on}
Vbias_only only_source 0 {vccd * only_on}
Rbias3 bias3 bias_code3 1k
Rbias2 bias2 bias_code2 1k
Rbias1 bias1 bias_code1 1k
Rbias0 bias0 bias_code0 1k
Rmod3 mod3 mod_code3 1k
Rmod2 mod2 mod_code2 1k
Rmod1 mod1 mod_code1 1k
Rmod0 mod0 mod_code0 1k
Rforce force_source force 1k
Rforce_data data_source force_data 1k
Rbias_only only_source bias_only 1k

* tester on SENSE, laser on OUT
Vtester sense 0 1.2
Vlaser out anode 0
xlaser anode vpn light vcsel

xdut in_p in_n iref bias_code3 bias_code2 bias_code1 bias_code0
+ mod_code3 mod_code2 mod_code1 mod_code0 force force_data bias_only out sense signal_detect
+ vdda vccd 0 vpn sublume_top
Csignal_detect signal_detect 0 50f

.control
set num_threads=1
save i(vlaser) i(vtester) v(xdut.push_db) v(xdut.pull_db) v(vdda)

* edges in normal mode
tran 5p @STOP@
meas tran supply find v(vdda) at=1n
let half = supply / 2
meas tran push_line when v(xdut.push_db)=$&half fall=1 td=@RISE@
meas tran pull_line when v(xdut.pull_db)=$&half rise=1 td=@FALL@
let low_from = push_line - 500p
let low_to = push_line - 200p
let high_from = pull_line - 500p
let high_to = pull_line - 200p
let late_from = pull_line + 2.6n
let late_to = pull_line + 2.9n
meas tran low avg i(vlaser) from=$&low_from to=$&low_to
meas tran high avg i(vlaser) from=$&high_from to=$&high_to
meas tran late avg i(vlaser) from=$&late_from to=$&late_to
let rise10 = low + 0.1 * (high - low)
let rise50 = low + 0.5 * (high - low)
let rise90 = low + 0.9 * (high - low)
let fall10 = high - 0.1 * (high - late)
let fall50 = high - 0.5 * (high - late)
let fall90 = high - 0.9 * (high - late)
meas tran rise_t10 when i(vlaser)=$&rise10 rise=1 td=@RISE@
meas tran rise_t50 when i(vlaser)=$&rise50 rise=1 td=@RISE@
meas tran rise_t90 when i(vlaser)=$&rise90 rise=1 td=@RISE@
meas tran fall_t10 when i(vlaser)=$&fall10 fall=1 td=@FALL@
meas tran fall_t50 when i(vlaser)=$&fall50 fall=1 td=@FALL@
meas tran fall_t90 when i(vlaser)=$&fall90 fall=1 td=@FALL@
echo "rise_input = @RISE@"
echo "fall_input = @FALL@"
echo "push_line = $&push_line"
echo "pull_line = $&pull_line"
echo "edge_low = $&low"
echo "edge_high = $&high"
echo "edge_late = $&late"
echo "rise_t10 = $&rise_t10"
echo "rise_t50 = $&rise_t50"
echo "rise_t90 = $&rise_t90"
echo "fall_t10 = $&fall_t10"
echo "fall_t50 = $&fall_t50"
echo "fall_t90 = $&fall_t90"

* levels in the forced and bias-only states
@LEVEL_RUNS@
.endc
.end
}]

set deck_path [file join $folder characterise.sp]
set handle [open $deck_path w]
puts -nonewline $handle $deck
close $handle

# Simulate the blocks
puts "model: characterising the blocks at $env(SIGNOFF_CORNER) in $deck_path"
set log_path [file join $folder characterise.log]
if {[catch {exec ngspice -b $deck_path >& $log_path} message]} {
    bench_stop "ngspice failed ($message), see $log_path"
}
set log [read [set handle [open $log_path r]]]
close $handle
foreach pattern {{(?m)^\s*(Error|ERROR|error:).*$} {(?m)^.*simulation\(s\) aborted.*$} {(?m)^.*Timestep too small.*$} {(?m)^.*failed!.*$}} {
    if {[regexp $pattern $log line]} {
        bench_stop "ngspice: [string trim $line], see $log_path"
    }
}
if {[regexp {Transient op finished} $log]} {
    puts "model: note, an operating point converged only by ngspice's transient fallback"
}
set figures [model::read_figures $log_path]
proc figure {name} {
    global figures log_path
    if {![dict exists $figures $name]} {
        bench_stop "the characterisation printed no $name, see $log_path"
    }
    return [dict get $figures $name]
}

# Fit the levels
#   zero = bias + zero error, one = zero + modulation. The zero error is the standing IMOD/2
#   share less the pull tail.
lassign $codes nominal low
foreach code $codes {
    foreach state {one zero bias} {
        set level [figure laser_${state}_$code]
        set early [figure early_${state}_$code]
        if {abs($level - $early) > 2e-3 * abs($level)} {
            bench_stop [format "the %s level at code %d is still moving (%.4f mA, then %.4f mA)" \
                            $state $code [expr {1e3 * $early}] [expr {1e3 * $level}]]
        }
        set level_$state\($code) $level
    }
    set modulation($code) [expr {$level_one($code) - $level_zero($code)}]
    set zero_error($code) [expr {$level_zero($code) - $level_bias($code)}]
    puts [format "model: codes %2d, one %.4f mA, zero %.4f mA, bias only %.4f mA" $code \
              [expr {1e3 * $level_one($code)}] [expr {1e3 * $level_zero($code)}] [expr {1e3 * $level_bias($code)}]]
}
set bias_fit [model::code_fit $low $level_bias($low) $nominal $level_bias($nominal)]
set mod_fit [model::code_fit $low $modulation($low) $nominal $modulation($nominal)]
set zero_fit [model::code_fit $low $zero_error($low) $nominal $zero_error($nominal)]
set sense_ratio [expr {$level_one($nominal) / [figure sense_one_$nominal]}]
puts [format "model: bias step %.3f uA, modulation step %.3f uA, zero error %.3f uA at code %d, sense ratio %.3f" \
          [expr {1e6 * [dict get $bias_fit step]}] [expr {1e6 * [dict get $mod_fit step]}] \
          [expr {1e6 * $zero_error($nominal)}] $nominal $sense_ratio]

# Fit the edges
#   Each edge of the laser current is first order with a delay, timed from the gate line that
#   turns its branch on: push_db for the rise and pull_db for the fall.
set push_fit [model::edge_fit [figure push_line] [figure rise_t10] [figure rise_t90]]
set pull_fit [model::edge_fit [figure pull_line] [figure fall_t10] [figure fall_t90]]
set decision_rise [expr {[figure push_line] - [figure rise_input]}]
set decision_fall [expr {[figure pull_line] - [figure fall_input]}]
foreach {edge fit reference} [list rise $push_fit push_line fall $pull_fit pull_line] {
    set start [expr {[figure $reference] + [dict get $fit delay]}]
    set predicted [expr {$start + [dict get $fit tau] * log(2.0)}]
    puts [format "model: %s tau %.2f ps, delay %.2f ps after the gate line, 50%% at %.2f ps against %.2f ps" \
              $edge [expr {1e12 * [dict get $fit tau]}] [expr {1e12 * [dict get $fit delay]}] \
              [expr {1e12 * ($predicted - [figure ${edge}_input])}] [expr {1e12 * ([figure ${edge}_t50] - [figure ${edge}_input])}]]
}
puts [format "model: decision delay %.2f ps rising, %.2f ps falling" [expr {1e12 * $decision_rise}] [expr {1e12 * $decision_fall}]]

# Read the laser's constants from its bench model
set vcsel [read [set handle [open [file join $root benches vcsel.spice] r]]]
close $handle
proc laser_value {pattern name} {
    global vcsel
    if {![regexp -nocase -line $pattern $vcsel -> value]} {
        bench_stop "benches/vcsel.spice has no $name"
    }
    return $value
}
proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix]} {
        bench_stop "cannot read $text as a number"
    }
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$mantissa * $factor}]
}
set inductance [spice_number [laser_value {^Lseries\s+\S+\s+\S+\s+(\S+)} "series inductance"]]
set pad [spice_number [laser_value {^Cpad\s+\S+\s+\S+\s+(\S+)} "pad capacitance"]]
set contact [spice_number [laser_value {^Rcontact\s+\S+\s+\S+\s+(\S+)} "contact resistance"]]
set inner [spice_number [laser_value {^Rinner\s+\S+\s+\S+\s+(\S+)} "inner resistance"]]
set junction [spice_number [laser_value {^Cjunction\s+\S+\s+\S+\s+(\S+)} "junction capacitance"]]
set saturation [spice_number [laser_value {^\.model\s+vcsel_junction.*\mIS=(\S+)} "saturation current"]]
set emission [spice_number [laser_value {^\.model\s+vcsel_junction.*\mN=(\S+)} "emission coefficient"]]
set laser_temp [spice_number [laser_value {^Djunction.*\mtemp=(\S+)} "junction temperature"]]
set slope [laser_value {^Blight.*=\s*([0-9.]+)\s*\*} "slope efficiency"]
set threshold [expr {1e-3 * [laser_value {^Blight.*-\s*([0-9.]+)\s*,} "threshold"]}]
set thermal [expr {1.380649e-23 * ($laser_temp + 273.15) / 1.602176634e-19}]

# Write the parameters
set parameters [list \
    DECISION_DELAY_RISE $decision_rise DECISION_DELAY_FALL $decision_fall \
    BIAS_STEP [dict get $bias_fit step] BIAS_OFFSET [dict get $bias_fit offset] \
    MOD_STEP [dict get $mod_fit step] MOD_OFFSET [dict get $mod_fit offset] \
    ZERO_STEP [dict get $zero_fit step] ZERO_OFFSET [dict get $zero_fit offset] \
    PUSH_DELAY [dict get $push_fit delay] PUSH_TAU [dict get $push_fit tau] \
    PULL_DELAY [dict get $pull_fit delay] PULL_TAU [dict get $pull_fit tau] \
    SENSE_RATIO $sense_ratio \
    SERIES_INDUCTANCE $inductance PAD_CAPACITANCE $pad SERIES_RESISTANCE [expr {$contact + $inner}] \
    JUNCTION_CAPACITANCE $junction SATURATION_CURRENT $saturation \
    EMISSION_VOLTAGE [expr {$emission * $thermal}] \
    SLOPE_EFFICIENCY $slope THRESHOLD_CURRENT $threshold]
set lines {}
foreach {name value} $parameters {
    lappend lines [format "    .%s(%.8g)" $name $value]
}
set params_path [file join $folder model_params.svh]
set handle [open $params_path w]
puts $handle "// Model parameters at $env(SIGNOFF_CORNER), written by the model bench"
puts $handle [join $lines ",\n"]
close $handle
puts "model: wrote $params_path"

# Run the model on the PRBS7
set image [file join $folder model_prbs.vvp]
puts "model: running the model in Icarus"
if {[catch {exec iverilog -g2012 -I $folder -o $image [file join $root rtl sublume_model.sv] \
                [file join $root benches model_prbs.sv] 2>@1} message]} {
    bench_stop "compile failed: $message"
}
if {[catch {exec vvp -n $image +dir=$folder +ui=$ui +idle=$idle 2>@1} message]} {
    bench_stop "the model's run failed: $message"
}
puts $message

# Measure the light as the prbs bench does
if {[catch {exec tclsh [file join $here prbs_post.tcl] -ui $ui -idle $idle -dir $folder 2>@1} message]} {
    bench_stop "the measurement failed: $message"
}
puts $message
foreach name {tr_ps tf_ps eye_ui} {
    if {![regexp -line "^$name = " $message]} {
        bench_stop "the measurement gave no $name"
    }
}
