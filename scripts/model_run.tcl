#!/usr/bin/env tclsh
# Axis model runs for one params file, printed as "name = number" figures.
#
#   tclsh scripts/model_run.tcl PARAMS [--mode bench|loop|trim|sweep|ntf] [--work DIR] [--jobs N] [--steps N]

set model_root [file dirname [file dirname [file normalize [info script]]]]

namespace eval model_run {
  variable fields {label offset_ff dummy_sign intq intq_sign leak_sign electrode downstream
    noise trim accel_g shock_g shock_start shock_cycles origin settle mean seed trace}

  # Every term is on, and the charge terms sit at their worst sign (2). The
  # mean of 2048 bits of +-1 moves in steps of 0.098% of full scale.
  variable defaults {offset_ff 0 dummy_sign 0 intq 1 intq_sign 2 leak_sign 2 electrode 1
    downstream 1 noise 1 trim 1 accel_g 0 shock_g 0 shock_start 0 shock_cycles 0
    origin done settle 32 mean 2048 seed 1 trace 0}
  variable seeds 20

  # steps of the sensor in a phase with voltage on the electrodes
  variable steps 1
  variable cycle_us 6.666667
}

# electronic input offsets of the sweep, -80 to +80 fF in 10 fF steps
proc model_run::offsets {} {
  set values {}
  for {set offset -80} {$offset <= 80} {incr offset 10} {
    lappend values $offset
  }
  return $values
}

# one line of the run list; settings not given take the defaults
proc model_run::run_line {label settings} {
  variable fields
  variable defaults
  set run [dict merge $defaults $settings]
  dict set run label $label
  set words {}
  foreach field $fields {
    if {![dict exists $run $field]} {
      error "run $label: no value for $field"
    }
    lappend words [dict get $run $field]
  }
  if {[dict size $run] != [llength $fields]} {
    error "run $label: unknown setting in [dict keys $settings]"
  }
  return [join $words " "]
}

proc model_run::compile {work} {
  global model_root
  variable steps
  set sources [list $model_root/model/axis_model_tb.sv $model_root/model/axis_model.sv \
    $model_root/rtl/sar_calibration.sv]
  exec iverilog -g2012 -Paxis_model_tb.STEPS=$steps -o $work/axis_model.vvp {*}$sources 2>@1
  return $work/axis_model.vvp
}

# Runs the lines in up to jobs Icarus processes, each with its own files,
# and returns the parsed results in the order of the lines. A traced run
# writes its cycles to $work/LABEL.txt.
proc model_run::simulate {work params lines {jobs 1}} {
  set image [compile $work]
  set count [expr {min($jobs, [llength $lines])}]
  set pipes {}
  for {set job 0} {$job < $count} {incr job} {
    set part {}
    for {set index $job} {$index < [llength $lines]} {incr index $count} {
      lappend part [lindex $lines $index]
    }
    set runs $work/runs_$job.txt
    set file [open $runs w]
    puts $file "# [join $model_run::fields { }]"
    puts $file [join $part \n]
    close $file
    set command [list vvp -n $image +params=$params +runs=$runs +trace=$work/]
    lappend pipes [open |[concat $command [list > $work/out_$job.txt 2>@1]] w]
  }

  set failed {}
  for {set job 0} {$job < $count} {incr job} {
    if {[catch {close [lindex $pipes $job]} message]} {
      lappend failed "process $job: $message"
    }
  }
  set text ""
  for {set job 0} {$job < $count} {incr job} {
    set file [open $work/out_$job.txt]
    set output [read $file]
    close $file
    if {[llength $failed]} {
      puts stderr $output
      continue
    }
    append text $output
  }
  if {[llength $failed]} {
    error "model run failed: [join $failed {; }]"
  }

  set results [parse_results $text]
  set labels {}
  foreach line $lines {
    lappend labels [lindex $line 0]
  }
  set ordered {}
  foreach label $labels {
    if {![dict exists $results $label]} {
      error "model run printed no result for $label"
    }
    lappend ordered [dict get $results $label]
  }
  return $ordered
}

# Result lines of the testbench, keyed by label. Every line that starts with
# "run " must parse, and each process must have reached its end.
proc model_run::parse_results {text} {
  set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
  set pattern "^run (\\S+) offset_ff ($number) cal_cycles (\\d+) code (\\d+) trim_ff ($number) residual_ff ($number) residual_lsb ($number) q_normal_fc ($number) mean ($number) bits (\\d+) first (-?\\d+)\$"
  set results {}
  set ends 0
  set starts 0
  foreach line [split $text \n] {
    set line [string trim $line]
    if {[string match "lsb_ff *" $line]} {
      incr starts
    } elseif {$line eq "model runs complete"} {
      incr ends
    } elseif {[string match "run *" $line]} {
      if {![regexp $pattern $line -> label offset_ff cal_cycles code trim_ff residual_ff residual_lsb \
              q_normal_fc mean bits first]} {
        error "unreadable model result: $line"
      }
      if {[dict exists $results $label]} {
        error "model result for $label printed twice"
      }
      dict set results $label [dict create label $label offset_ff $offset_ff \
        cal_cycles $cal_cycles code $code \
        trim_ff $trim_ff residual_ff $residual_ff residual_lsb $residual_lsb \
        q_normal_fc $q_normal_fc mean $mean bits $bits first $first]
    }
  }
  if {$starts == 0 || $ends != $starts} {
    error "model output incomplete: $starts started, $ends reached their end"
  }
  return $results
}

# the result whose key is largest in magnitude; the first one wins a tie
proc model_run::worst {results key} {
  if {[llength $results] == 0} {
    error "no results to pick the worst $key from"
  }
  set best [lindex $results 0]
  foreach result $results {
    if {abs([dict get $result $key]) > abs([dict get $best $key])} {
      set best $result
    }
  }
  return $best
}

proc model_run::largest {results key} {
  set values {}
  foreach result $results {
    lappend values [dict get $result $key]
  }
  return [tcl::mathfunc::max {*}$values]
}

# slope of y on x by least squares
proc model_run::slope {xs ys} {
  set count [llength $xs]
  if {$count < 2 || $count != [llength $ys]} {
    error "a slope needs two or more pairs"
  }
  set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
  set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
  set sxy 0.0
  set sxx 0.0
  foreach x $xs y $ys {
    set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    set sxx [expr {$sxx + ($x - $mean_x) * ($x - $mean_x)}]
  }
  if {$sxx == 0.0} {
    error "a slope needs two different x values"
  }
  return [expr {$sxy / $sxx}]
}

proc model_run::figure {name value} {
  puts [format "%s = %.6g" $name $value]
}

# offset after trim over offsets, dummy signs and seeds, every term on
proc model_run::offset_lines {} {
  variable seeds
  set lines {}
  foreach offset [offsets] {
    foreach dummy {-1 1} {
      for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend lines [run_line main_${offset}_${dummy}_$seed \
          [list offset_ff $offset dummy_sign $dummy seed $seed]]
      }
    }
  }
  return $lines
}

# offset with the trim held at code zero
proc model_run::before_lines {} {
  set lines {}
  foreach offset [offsets] {
    lappend lines [run_line before_$offset [list offset_ff $offset trim 0 settle 256]]
  }
  return $lines
}

# the search and the trim array alone: calibration with electronic noise, the
# dummy mismatch and the offsets behind the charge integrator off, every
# 0.5 fF from -80 to +80 fF, so that a gap between codes is found wherever it is
proc model_run::residual_lines {} {
  set lines {}
  for {set step -160} {$step <= 160} {incr step} {
    set offset [expr {$step * 0.5}]
    lappend lines [run_line residual_$offset [list offset_ff $offset noise 0 downstream 0 mean 0]]
  }
  return $lines
}

# each term alone over the offsets, beside the search's own truncation
proc model_run::term_settings {} {
  set none {intq 0 intq_sign 0 leak_sign 0 electrode 0 downstream 0 noise 0 dummy_sign 0}
  return [list \
    search [list $none] \
    dummy [list [dict merge $none {dummy_sign 1}] [dict merge $none {dummy_sign -1}]] \
    int_charge [list [dict merge $none {intq 1 intq_sign 2}]] \
    summing_leak [list [dict merge $none {leak_sign 2}]] \
    electrode_leak [list [dict merge $none {electrode 1}]] \
    downstream [list [dict merge $none {downstream 1}]]]
}

proc model_run::term_lines {} {
  set lines {}
  foreach {term variants} [term_settings] {
    set variant 0
    foreach settings $variants {
      foreach offset {-80 -60 -40 -20 0 20 40 60 80} {
        lappend lines [run_line term_${term}_${variant}_$offset \
          [dict merge $settings [list offset_ff $offset]]]
      }
      incr variant
    }
  }
  return $lines
}

# untrimmed offsets of either sign with every other term off
proc model_run::gain_lines {} {
  set lines {}
  foreach offset {-40 40} {
    lappend lines [run_line gain_$offset [list offset_ff $offset trim 0 intq 0 intq_sign 0 \
      leak_sign 0 electrode 0 downstream 0 noise 0 settle 256]]
  }
  return $lines
}

# the decision noise alone, through calibration only
proc model_run::noise_lines {} {
  variable seeds
  set lines {}
  foreach offset [offsets] {
    for {set seed 1} {$seed <= $seeds} {incr seed} {
      lappend lines [run_line noise_${offset}_$seed [list offset_ff $offset intq 0 intq_sign 0 \
        leak_sign 0 electrode 0 downstream 0 mean 0 seed $seed]]
    }
  }
  return $lines
}

proc model_run::select {results prefix} {
  set chosen {}
  foreach result $results {
    if {[string match $prefix* [dict get $result label]]} {
      lappend chosen $result
    }
  }
  if {[llength $chosen] == 0} {
    error "no results for $prefix"
  }
  return $chosen
}

# figures of the model bench from its results, as name value pairs
proc model_run::bench_figures {results} {
  set figures {}

  set worst [worst [select $results main_] mean]
  lappend figures offset_max_pct [expr {100.0 * abs([dict get $worst mean])}]
  lappend figures offset_worst_ff [dict get $worst offset_ff]
  lappend figures offset_worst_code [dict get $worst code]

  set worst [worst [select $results before_] mean]
  lappend figures offset_before_pct [expr {100.0 * abs([dict get $worst mean])}]

  lappend figures cal_cycles [largest $results cal_cycles]
  lappend figures {*}[trim_figures [select $results residual_]]

  # the loop's own conversion of a static input offset, untrimmed and alone
  set residuals {}
  set means {}
  foreach result [select $results gain_] {
    lappend residuals [dict get $result residual_ff]
    lappend means [expr {100.0 * [dict get $result mean]}]
  }
  set pct_per_ff [expr {abs([slope $residuals $means])}]
  lappend figures pct_per_ff $pct_per_ff

  foreach {term variants} [term_settings] {
    set worst [worst [select $results term_${term}_] mean]
    lappend figures term_${term}_pct [expr {100.0 * abs([dict get $worst mean])}]
  }
  set worst [worst [select $results noise_] residual_ff]
  lappend figures term_noise_residual_lsb [expr {abs([dict get $worst residual_lsb])}]
  lappend figures term_noise_pct [expr {abs($pct_per_ff * [dict get $worst residual_ff])}]
  set worst [worst [select $results term_int_charge_] q_normal_fc]
  lappend figures term_int_charge_fc [dict get $worst q_normal_fc]
  return $figures
}

proc model_run::trim_figures {results} {
  set worst [worst $results residual_lsb]
  return [list residual_max_lsb [expr {abs([dict get $worst residual_lsb])}] \
    residual_worst_offset_ff [dict get $worst offset_ff]]
}

proc model_run::bench {work params jobs} {
  set lines [concat [offset_lines] [before_lines] [residual_lines] [gain_lines] [term_lines] \
    [noise_lines]]
  foreach {name value} [bench_figures [simulate $work $params $lines $jobs]] {
    figure $name $value
  }
  ntf $work $params $jobs
}

# the loop testbench's run: +0.5 g from power-good, 400 cycles, no mismatch
# and no electronic noise, mean of the bits of cycles 144 to 399 of the
# testbench, which are cycles 143 to 398 after the one in which pgood rises
proc model_run::loop {work params} {
  set line [run_line loop [list accel_g 0.5 intq_sign 0 leak_sign 0 noise 0 origin pgood \
    settle 143 mean 256 trace 1]]
  set result [lindex [simulate $work $params [list $line]] 0]
  figure model_mean256 [dict get $result mean]
  figure model_cal_cycles [dict get $result cal_cycles]
}

# residual of the search alone, for the trim array's own bench
proc model_run::trim {work params jobs} {
  set results [simulate $work $params [residual_lines] $jobs]
  foreach {name value} [trim_figures $results] {
    figure $name $value
  }
  figure cal_cycles [largest $results cal_cycles]
}

# acceleration from -2 to +2 g, and a 6 g shock of 2 ms, with the charge
# terms at their nominal values
proc model_run::sweep {work params jobs} {
  variable cycle_us
  set lines {}
  set accelerations {}
  for {set step -8} {$step <= 8} {incr step} {
    set accel [expr {$step * 0.25}]
    lappend accelerations $accel
    lappend lines [run_line sweep_$step [list accel_g $accel intq_sign 0 leak_sign 0 settle 256 \
      mean 4096]]
  }
  set results [simulate $work $params $lines $jobs]
  set file [open $work/sweep.txt w]
  puts $file "# accel_g mean expected error, full scale 2 g, 4096 bits after 256 cycles of settling"
  set largest 0.0
  foreach accel $accelerations result $results {
    set mean [dict get $result mean]
    set expected [expr {$accel / 2.0}]
    set error [expr {$mean - $expected}]
    set largest [expr {max($largest, abs($error))}]
    puts $file [format "%.3f %.6f %.6f %.6f" $accel $mean $expected $error]
  }
  close $file
  figure sweep_error_max_fs $largest

  # shock 128 cycles after cal_done, 300 cycles (2 ms) long, 900 cycles traced after it
  set shock_cycles 300
  set line [run_line overload [list shock_g 6 shock_start 128 shock_cycles $shock_cycles \
    intq_sign 0 leak_sign 0 settle 1 mean [expr {128 + $shock_cycles + 900}] trace 1]]
  simulate $work $params [list $line]
  figure overload_recovery_us [expr {$cycle_us * [recovery $work/overload.txt $shock_cycles]}]
}

# Cycles from the end of the shock to the first cycle from which every 64-bit
# running mean lies within 0.1 of full scale of zero, from the trace of the
# overload run. A 64-bit window of the bitstream at rest stays well inside it.
proc model_run::recovery {path shock_cycles} {
  set file [open $path]
  set bits {}
  set cycles {}
  set done_cycle -1
  foreach line [split [read $file] \n] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 9 || ![string is integer -strict [lindex $line 0]]} {
      close $file
      error "unreadable trace line: $line"
    }
    lassign $line cycle bit v y x cal cal_done code accel
    lappend cycles $cycle
    lappend bits $bit
    if {$done_cycle < 0 && $cal_done} {
      set done_cycle $cycle
    }
  }
  close $file
  if {$done_cycle < 0} {
    error "the overload trace has no cal_done"
  }
  set shock_end [expr {$done_cycle + 128 + $shock_cycles}]
  set last_bad $shock_end
  set window 64
  for {set index $window} {$index <= [llength $bits]} {incr index} {
    set cycle [lindex $cycles [expr {$index - 1}]]
    if {$cycle < $shock_end} continue
    set sum [tcl::mathop::+ {*}[lrange $bits [expr {$index - $window}] [expr {$index - 1}]]]
    set mean [expr {2.0 * $sum / $window - 1.0}]
    if {abs($mean) > 0.1} {
      set last_bad $cycle
    }
  }
  if {$last_bad >= [lindex $cycles end]} {
    error "the loop had not recovered by the end of the overload trace"
  }
  return [expr {$last_bad + 1 - $shock_end}]
}

# quantisation noise against the linearised loop, electronic noise off
# 2^16 bits after 256 cycles of settling at each of four inputs, because the
# in-band noise of one steady input depends on the tones it happens to make
proc model_run::ntf {work params {jobs 2}} {
  global model_root
  set lines {}
  set traces {}
  foreach accel {0.11 0.37 0.73 1.13} {
    set label ntf_$accel
    lappend lines [run_line $label [list accel_g $accel intq_sign 0 leak_sign 0 noise 0 \
      settle 256 mean 65536 trace 1]]
    lappend traces $work/$label.txt
  }
  simulate $work $params $lines $jobs
  puts [exec python3 $model_root/scripts/model_spectra.py $params {*}$traces 2>@1]
}

proc model_run::main {argv} {
  global env
  set mode bench
  set jobs 2
  if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
  } else {
    set work build/model
  }
  set params ""
  for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
      --mode { set mode [lindex $argv [incr index]] }
      --work { set work [lindex $argv [incr index]] }
      --jobs { set jobs [lindex $argv [incr index]] }
      --steps { set model_run::steps [lindex $argv [incr index]] }
      default {
        if {$params ne "" || [string match -* $word]} {
          error "usage: model_run.tcl PARAMS \[--mode bench|loop|trim|sweep|ntf\] \[--work DIR\] \[--jobs N\] \[--steps N\]"
        }
        set params $word
      }
    }
  }
  if {$params eq "" || ![file readable $params]} {
    error "no readable params file given"
  }
  foreach {name value} [list --jobs $jobs --steps $model_run::steps] {
    if {![string is integer -strict $value] || $value < 1} {
      error "$name needs a positive count"
    }
  }
  set params [file normalize $params]
  file mkdir $work
  set work [file normalize $work]
  switch -- $mode {
    bench { bench $work $params $jobs }
    loop { loop $work $params }
    trim { trim $work $params $jobs }
    sweep { sweep $work $params $jobs }
    ntf { ntf $work $params $jobs }
    default { error "unknown mode $mode" }
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {model_run::main $argv} message]} {
    puts stderr "model_run: $message"
    exit 1
  }
}
