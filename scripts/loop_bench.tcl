#!/usr/bin/env tclsh
# Loop bench of one corner: the 400-cycle transistor run, then the block runs
# and the model on the same stimulus.

set bench_root [file dirname [file dirname [file normalize [info script]]]]
source $bench_root/scripts/spice_deck.tcl

proc loop_main {} {
    global bench_root
    set folder [spice_deck::environment SIGNOFF_DIR]

    # transistor loop
    set figures {mean256 vg_error_mv power_mw points_per_cycle iterations_per_point
        midrail_bits bit_errors clamp_share_pct cal_cycles_from_pgood
        qref_vrl_pc qref_vrh_pc qref_vfb_pc qref_vcmc_pc qref_vcm_pc}
    set deck [spice_deck::assemble $bench_root/benches/loop.sp]
    set loop [spice_deck::run loop $deck $figures]
    foreach name $figures {
        puts "$name = [dict get $loop $name]"
    }
    puts "cpu_loop_s = [dict get $loop cpu_seconds]"

    # block runs of this corner, then the model on the loop's stimulus
    exec tclsh $bench_root/scripts/block_params.tcl --nominal >@ stdout 2>@ stderr
    set params [file join $folder params.txt]
    if {![file readable $params]} {
        error "the block runs wrote no $params"
    }
    set output [exec tclsh $bench_root/scripts/model_run.tcl $params --mode loop \
        --work [file join $folder model] 2>@ stderr]
    puts $output
    if {![regexp -line {^model_mean256 = (\S+)$} $output -> model_mean]
        || ![string is double -strict $model_mean]} {
        error "the model printed no model_mean256"
    }

    set agree [expr {abs([dict get $loop mean256] - $model_mean)}]
    puts "agree_fs = [format %.4f $agree]"
}

if {[catch loop_main message]} {
    puts stderr "loop_bench: $message"
    exit 1
}
