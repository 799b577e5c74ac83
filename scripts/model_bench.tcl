#!/usr/bin/env tclsh
# Model bench of one corner: the block runs write params.txt, then the axis
# model runs on it.
#
#   tclsh scripts/model_bench.tcl [--params FILE] [--mode bench|trim|loop|sweep] [--jobs N]

set bench_root [file dirname [file dirname [file normalize [info script]]]]
source $bench_root/scripts/model_run.tcl
source $bench_root/scripts/spice_deck.tcl

# block runs of the corner that signoff set up, into $SIGNOFF_DIR/params.txt
proc run_blocks {work} {
  global bench_root
  exec tclsh $bench_root/scripts/block_params.tcl >@ stdout 2>@ stderr
  set params $work/params.txt
  if {![file readable $params]} {
    error "the block runs wrote no $params"
  }
  return $params
}

# the trim array's block run alone
proc run_trim_block {work} {
  global bench_root
  set names {trim_p_zero_ff trim_n_zero_ff}
  for {set bit 0} {$bit < 7} {incr bit} {
    lappend names trim_p_bit${bit}_ff trim_n_bit${bit}_ff
  }
  set deck [spice_deck::assemble $bench_root/benches/params/trim_bits.sp]
  set values [spice_deck::run trim $deck $names]
  set path $work/trim_block.txt
  set file [open $path w]
  foreach name $names {
    puts $file "$name = [dict get $values $name]"
  }
  close $file
  puts "cpu_trim_s = [dict get $values cpu_seconds]"
  return $path
}

# Figures that a calibration run with electronic noise, the dummy mismatch
# and the offsets behind the charge integrator off reads but does not depend
# on: each trial then sees a constant v, and the search keeps only its sign.
set stand_in {
  cv_gain_mv_per_ff 0.72 vn_sense_uv 0 vn_reset_uv 0 vn_summing_uv 0 vn_integral_uv 0
  kp 1.994 a 0.851 ki 0.0205 cal_gain 22.2 y_offset_mv 0 clamp_mv 450
  comp_offset_mv 0 comp_hyst_mv 0 dummy_sigma_ff 0
  int_q_normal_fc 0 int_q_cal_fc 0 int_q_sigma_fc 0 leak_sp_ff 0 leak_sum_pa 0
  leak_imbalance_pct 0 pulse_us 1.617 vfb_v 0.899 cs_ff 5.15 cs_cal_ff 850 ci_ff 249.7
}

# the trim array's figures of a block run, with the stand-in figures beside them
proc trim_params {source target} {
  global stand_in
  set file [open $source]
  set text [read $file]
  close $file
  set figures {}
  foreach line [split $text \n] {
    if {[regexp {^\s*(trim_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
      if {![string is double -strict $value]} {
        error "$source: $name is not a number"
      }
      dict set figures $name $value
    }
  }
  set names {trim_p_zero_ff trim_n_zero_ff}
  for {set bit 0} {$bit < 7} {incr bit} {
    lappend names trim_p_bit${bit}_ff trim_n_bit${bit}_ff
  }
  set file [open $target w]
  puts $file "# trim array from $source; the other figures stand in for a calibration-only run"
  foreach name $names {
    if {![dict exists $figures $name]} {
      close $file
      error "$source lacks $name"
    }
    puts $file "$name = [dict get $figures $name]"
  }
  foreach {name value} $stand_in {
    puts $file "$name = $value"
  }
  close $file
  return $target
}

proc bench_main {argv} {
  global env
  set params ""
  set passed {}
  for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
      --params { set params [lindex $argv [incr index]] }
      --mode - --jobs { lappend passed $word [lindex $argv [incr index]] }
      default { error "usage: model_bench.tcl \[--params FILE\] \[--mode MODE\] \[--jobs N\]" }
    }
  }
  if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set; run the bench through signoff"
  }
  set work $env(SIGNOFF_DIR)
  set trim_only [expr {[dict exists $passed --mode] && [dict get $passed --mode] eq "trim"}]
  if {$params eq "" && $trim_only} {
    set params [run_trim_block $work]
  } elseif {$params eq ""} {
    set params [run_blocks $work]
  }
  if {$trim_only} {
    set params [trim_params $params $work/trim_params.txt]
  }
  model_run::main [concat [list $params --work $work/model] $passed]
}

if {[catch {bench_main $argv} message]} {
  puts stderr "model_bench: $message"
  exit 1
}
