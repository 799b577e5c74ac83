#!/usr/bin/env tclsh
# Model bench of one corner: the block runs write params.txt, then the axis
# model runs on it.
#
#   tclsh scripts/model_bench.tcl [--params FILE] [--mode bench|trim|loop|sweep] [--jobs N]

set bench_root [file dirname [file dirname [file normalize [info script]]]]
source $bench_root/scripts/model_run.tcl

# block runs of the corner that signoff set up, into $SIGNOFF_DIR/params.txt
proc run_blocks {work} {
  global bench_root
  set script $bench_root/scripts/block_params.tcl
  if {![file exists $script]} {
    error "no $script for the block runs"
  }
  exec tclsh $script >@ stdout 2>@ stderr
  set params $work/params.txt
  if {![file readable $params]} {
    error "the block runs wrote no $params"
  }
  return $params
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
  if {$params eq ""} {
    set params [run_blocks $work]
  }
  model_run::main [concat [list $params --work $work/model] $passed]
}

if {[catch {bench_main $argv} message]} {
  puts stderr "model_bench: $message"
  exit 1
}
