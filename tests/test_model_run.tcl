#!/usr/bin/env tclsh
# Tests of scripts/model_run.tcl and of the axis model's physics.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/model_run.tcl

set passed 0
set failed 0

proc report {name ok {detail ""}} {
  global passed failed
  if {$ok} {
    incr passed
    puts "PASS $name"
  } else {
    incr failed
    puts "FAIL $name $detail"
  }
}

proc check_near {name value expected tolerance} {
  report $name [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected"
}

proc check_error {name script pattern} {
  set caught [catch {uplevel 1 $script} message]
  report $name [expr {$caught && [string match $pattern $message]}] "message: $message"
}

set dev_params $root/tests/cases/model_params_dev.txt
if {[info exists env(TMPDIR)]} {
  set work [file join $env(TMPDIR) test_model_run_[pid]]
} else {
  set work /tmp/test_model_run_[pid]
}
file mkdir $work

proc result_line {label offset code residual_ff residual_lsb mean} {
  return "run $label offset_ff $offset cal_cycles 60 code $code trim_ff 0.0 residual_ff $residual_ff residual_lsb $residual_lsb q_normal_fc -0.0225 mean $mean bits 2048 first 92"
}

proc result {label args} {
  set defaults {offset_ff 0 cal_cycles 60 code 0 trim_ff 0 residual_ff 0 residual_lsb 0
    q_normal_fc 0 mean 0 bits 2048 first 92}
  return [dict merge $defaults [dict create label $label] $args]
}

# result lines
set text "lsb_ff 0.82\n[result_line main_a 40 47 1.4605 1.781 0.0166]\n[result_line main_b -80 226 -0.5 -0.61 -0.02]\nmodel runs complete\n"
set results [model_run::parse_results $text]
report "parse: two results" [expr {[dict size $results] == 2}]
check_near "parse: mean" [dict get $results main_b mean] -0.02 0
check_near "parse: offset" [dict get $results main_a offset_ff] 40 0
check_near "parse: residual in LSB" [dict get $results main_a residual_lsb] 1.781 0
check_error "parse: garbled line" {
  model_run::parse_results "lsb_ff 0.82\nrun main_a offset_ff 40 cal_cycles sixty\nmodel runs complete\n"
} "unreadable model result*"
check_error "parse: process that did not reach its end" {
  model_run::parse_results "lsb_ff 0.82\n[result_line main_a 40 47 1.4 1.7 0.01]\n"
} "model output incomplete*"
check_error "parse: empty output" {model_run::parse_results ""} "model output incomplete*"
check_error "parse: label twice" {
  model_run::parse_results "lsb_ff 0.82\n[result_line x 0 0 0 0 0.1]\n[result_line x 0 0 0 0 0.2]\nmodel runs complete\n"
} "*printed twice"

# worst by magnitude, in both orders
set small [result a mean 0.01]
set large [result b mean -0.03]
report "worst: larger magnitude second" [expr {[dict get [model_run::worst [list $small $large] mean] label] eq "b"}]
report "worst: larger magnitude first" [expr {[dict get [model_run::worst [list $large $small] mean] label] eq "b"}]
report "largest: both orders" [expr {[model_run::largest [list [result a cal_cycles 60] [result b cal_cycles 61]] cal_cycles] == 61 && [model_run::largest [list [result b cal_cycles 61] [result a cal_cycles 60]] cal_cycles] == 61}]
check_error "worst: nothing to pick" {model_run::worst {} mean} "no results*"

# slope
check_near "slope: known line" [model_run::slope {-40 0 40} {12.4 0.0 -12.4}] -0.31 1e-12
check_error "slope: one point" {model_run::slope {1} {2}} "a slope needs*"
check_error "slope: one x value" {model_run::slope {1 1} {2 3}} "a slope needs*"

# run lists
set line [model_run::run_line test {offset_ff -80 seed 7}]
report "run line: 19 fields" [expr {[llength $line] == 19}]
report "run line: settings placed" [expr {[lindex $line 1] == -80 && [lindex $line 17] == 7}]
check_error "run line: unknown setting" {model_run::run_line test {offest_ff 3}} "*unknown setting*"
report "offsets: 17 from -80 to +80" [expr {[llength [model_run::offsets]] == 17 && [lindex [model_run::offsets] 0] == -80 && [lindex [model_run::offsets] end] == 80}]
report "offset sweep: 20 seeds, both dummy signs" [expr {[llength [model_run::offset_lines]] == 17 * 2 * 20}]

# figures from a set of results with known answers
set synthetic {}
lappend synthetic [result main_1 offset_ff -60 code 186 mean 0.012]
lappend synthetic [result main_2 offset_ff 30 code 48 mean -0.025 cal_cycles 61]
lappend synthetic [result before_1 offset_ff -80 mean 0.26]
lappend synthetic [result before_2 offset_ff 80 mean -0.27]
lappend synthetic [result residual_1 offset_ff 50 residual_lsb -0.9]
lappend synthetic [result residual_2 offset_ff -50 residual_lsb 0.5]
lappend synthetic [result gain_1 residual_ff -40 mean 0.124]
lappend synthetic [result gain_2 residual_ff 40 mean -0.124]
foreach {term variants} [model_run::term_settings] {
  lappend synthetic [result term_${term}_0_0 mean 0.001 q_normal_fc 0.0225]
}
lappend synthetic [result noise_1 residual_ff 2.0 residual_lsb 2.44]
lappend synthetic [result noise_2 residual_ff -1.0 residual_lsb -1.22]
set figures [model_run::bench_figures $synthetic]
check_near "figures: offset after trim, %" [dict get $figures offset_max_pct] 2.5 1e-9
check_near "figures: where it is, fF" [dict get $figures offset_worst_ff] 30 0
check_near "figures: offset before trim, %" [dict get $figures offset_before_pct] 27.0 1e-9
check_near "figures: cal_cycles" [dict get $figures cal_cycles] 61 0
check_near "figures: residual, LSB" [dict get $figures residual_max_lsb] 0.9 1e-12
check_near "figures: loop gain, % per fF" [dict get $figures pct_per_ff] 0.31 1e-9
check_near "figures: noise term, %" [dict get $figures term_noise_pct] 0.62 1e-9
check_near "figures: term alone, %" [dict get $figures term_int_charge_pct] 0.1 1e-9
check_error "figures: a group missing" {model_run::bench_figures [lrange $synthetic 0 3]} "no results for*"

# recovery after the shock: the bits alternate, except 100 ones right after it
proc write_trace {path done_cycle ones} {
  set file [open $path w]
  set shock_end [expr {$done_cycle + 128 + 300}]
  for {set cycle 0} {$cycle < $shock_end + 400} {incr cycle} {
    if {$cycle >= $shock_end && $cycle < $shock_end + $ones} {
      set bit 1
    } else {
      set bit [expr {$cycle % 2}]
    }
    puts $file "$cycle $bit 0.0 0.0 0.0 0 [expr {$cycle >= $done_cycle}] 128 0.0"
  }
  close $file
}
write_trace $work/trace_ok.txt 60 100
check_near "recovery: 100 cycles of ones and a 64-cycle window" [model_run::recovery $work/trace_ok.txt 300] 156 2
write_trace $work/trace_long.txt 60 380
check_error "recovery: never back" {model_run::recovery $work/trace_long.txt 300} "*had not recovered*"
set file [open $work/trace_bad.txt w]
puts $file "0 1 0.0 0.0"
close $file
check_error "recovery: garbled trace" {model_run::recovery $work/trace_bad.txt 300} "unreadable trace line*"
set file [open $work/trace_nodone.txt w]
for {set cycle 0} {$cycle < 1000} {incr cycle} {
  puts $file "$cycle [expr {$cycle % 2}] 0.0 0.0 0.0 1 0 128 0.0"
}
close $file
check_error "recovery: no cal_done" {model_run::recovery $work/trace_nodone.txt 300} "*no cal_done*"

# params files that must stop the model
proc params_copy {path drop replace} {
  global dev_params
  set input [open $dev_params]
  set output [open $path w]
  foreach line [split [string trimright [read $input]] \n] {
    if {[string match "$drop =*" $line]} continue
    if {[string match "[lindex $replace 0] =*" $line]} {
      set line [lindex $replace 1]
    }
    puts $output $line
  }
  close $input
  close $output
}
set one_run [list [model_run::run_line quick {noise 0 mean 16}]]
params_copy $work/missing.txt kp {}
check_error "model: params without kp" {model_run::simulate $work $work/missing.txt $one_run} "model run failed*"
params_copy $work/garbled.txt "" {ki {ki = 0.0205x}}
check_error "model: garbled number" {model_run::simulate $work $work/garbled.txt $one_run} "model run failed*"
params_copy $work/swapped.txt "" {trim_n_bit6_ff {trim_n_bit6_ff = -200}}
check_error "model: trim sets of the wrong sign" {model_run::simulate $work $work/swapped.txt $one_run} "model run failed*"
check_error "driver: no params file" {model_run::main [list $work/none.txt --work $work]} "no readable params file*"
check_error "driver: unknown mode" {model_run::main [list $dev_params --mode nothing --work $work]} "unknown mode*"

# closed loop against the full-scale force balance, noise off, no offsets
set lines {}
foreach accel {1.0 -1.5} {
  lappend lines [model_run::run_line balance_$accel [list accel_g $accel intq 0 intq_sign 0 leak_sign 0 \
    electrode 0 downstream 0 noise 0 settle 256 mean 4096]]
}
set balance [model_run::simulate $work $dev_params $lines 2]
check_near "loop: +1 g is half of full scale" [dict get [lindex $balance 0] mean] 0.5 0.003
check_near "loop: -1.5 g is -0.75 of full scale" [dict get [lindex $balance 1] mean] -0.75 0.003
check_near "loop: calibration 60 cycles after pgood" [dict get [lindex $balance 0] cal_cycles] 60 0

# one sensor step a phase against eight
set line [model_run::run_line steps {accel_g 0.5 noise 0 settle 256 mean 4096}]
set one [dict get [lindex [model_run::simulate $work $dev_params [list $line]] 0] mean]
set model_run::steps 8
set eight [dict get [lindex [model_run::simulate $work $dev_params [list $line]] 0] mean]
set model_run::steps 1
check_near "sensor: one step a phase against eight" $one $eight [expr {2.0 / 4096}]

# physics against hand answers
exec iverilog -g2012 -o $work/check.vvp $root/model/axis_model_check.sv $root/model/axis_model.sv \
  $root/rtl/sar_calibration.sv 2>@1
set output [exec vvp -n $work/check.vvp]
set checks 0
foreach line [split $output \n] {
  if {[regexp {^(PASS|FAIL) (.*)$} $line -> verdict name]} {
    incr checks
    report "physics: $name" [expr {$verdict eq "PASS"}]
  }
}
report "physics: all checks ran" [expr {$checks == 8}] "$checks checks"

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
