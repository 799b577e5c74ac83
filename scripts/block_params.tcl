# Block runs at one corner for the real-number model: writes $SIGNOFF_DIR/params.txt

source [file join [file dirname [file normalize [info script]]] spice_deck.tcl]

set root $spice_deck::root
set corner [spice_deck::environment SIGNOFF_CORNER]
set folder [spice_deck::environment SIGNOFF_DIR]
set header [spice_deck::environment SIGNOFF_HEADER]
set netlist [spice_deck::environment SIGNOFF_NETLIST]

set params [dict create]
set cpu [dict create]

# The loop bench runs the model with the charge terms at their nominal values,
# so it asks for no mismatch samples of the integral branch.
set samples 8
if {$argv eq "--nominal"} {
    set samples 0
} elseif {$argv ne ""} {
    error "usage: block_params.tcl \[--nominal\]"
}

proc run_deck {key deck required {overrides {}} {header ""}} {
    set values [spice_deck::run $key [spice_deck::assemble [file join $::root $deck] $overrides $header] $required]
    dict set ::cpu $key [dict get $values cpu_seconds]
    return $values
}

proc keep {values names} {
    foreach name $names {
        dict set ::params $name [dict get $values $name]
    }
}

# The corner's header with the kit's mismatch sections and another seed
proc mismatch_header {seed} {
    set text {}
    set changed 0
    set seeded 0
    foreach line [split [spice_deck::read_text $::header] \n] {
        if {[regexp {^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$} $line -> start file section]} {
            if {![string match *_mismatch $section]} {
                set section ${section}_mismatch
            }
            set line $start$section
            incr changed
        }
        if {[regsub {^\.option\s+seed=\d+} $line ".option seed=$seed" line]} {
            incr seeded
        }
        append text $line\n
    }
    if {$changed != 5 || $seeded != 1} {
        error "$::header: expected five model sections and one seed, found $changed and $seeded"
    }
    set path [file join $::folder header_seed$seed.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One parameter line of a kit model file, as a number
proc kit_value {path pattern} {
    if {![regexp -nocase -line $pattern [spice_deck::read_text $path] -> value]} {
        error "$path has no match for $pattern"
    }
    return [expr [string map {E e} $value]]
}

# 1-sigma of the dummy pair's difference from the drawn cap_cmim instances
# Each instance draws 1%/sqrt(area in um2) of its own capacitance in the kit's
# mismatch model, so the two sides add in quadrature.
proc dummy_sigma_ff {} {
    if {![regexp {\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)} [spice_deck::read_text $::header] -> library section]} {
        error "$::header loads no capacitor corner"
    }
    set section [regsub {_mismatch$} $section ""]
    set folder [file dirname $library]
    set carea [kit_value $library "^\\.LIB $section\\s*\\n\\.param cap_carea\\s*=\\s*(\\S+)"]
    set cjsw [kit_value [file join $folder capacitors_mod.lib] {model cmim_core C \(.*CJSW=(\S+)\)}]
    set relative [kit_value [file join $folder capacitors_mod_mismatch.lib] {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)}]

    set inside 0
    set variance 0.0
    set count 0
    foreach line [split [spice_deck::read_text $::netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+cint_switches\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {$inside && [regexp -nocase {^x\S+\s+(dummy[12])\s+\S+\s+cap_cmim\s(.*)$} $line -> node rest]} {
            if {![regexp {\mw=([0-9.]+)u} $rest -> width] || ![regexp {\ml=([0-9.]+)u} $rest -> length]} {
                error "$::netlist: no size in $line"
            }
            set area [expr {$width*$length}]
            set capacitance [expr {$carea*$area + $cjsw*2*($width + $length)}]
            set variance [expr {$variance + ($relative*$capacitance)**2/$area}]
            incr count
        }
    }
    if {$count < 2} {
        error "$::netlist: no dummy pair found in cint_switches"
    }
    return [expr {1e15*sqrt($variance)}]
}

# gain and noise
set values [run_deck noise benches/cint_noise.sp {cv_gain_mv_per_ff vn_sense_uv vn_reset_uv vn_summing_uv vn_integral_uv}]
keep $values {cv_gain_mv_per_ff vn_sense_uv vn_reset_uv vn_summing_uv vn_integral_uv}

# loop integrator coefficients
set values [run_deck loop_coefficients benches/params/loop_coefficients.sp {kp a ki cal_gain y_offset_mv clamp_mv}]
keep $values {kp a ki cal_gain y_offset_mv clamp_mv}

# comparator
set values [run_deck comparator benches/params/comparator_offset.sp {comp_offset_mv comp_hyst_mv}]
keep $values {comp_offset_mv comp_hyst_mv}

# trim array, t7 = 0 as p and t7 = 1 as n
set names {}
foreach sign {p n} {
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend names trim_${sign}_bit${bit}_ff
    }
}
lappend names trim_p_zero_ff trim_n_zero_ff
set values [run_deck trim benches/params/trim_bits.sp $names]
keep $values $names

# charge of the integral branch, nominal and 8 mismatch samples
set charge {q_normal_fc q_cal_fc cs_ff cs_cal_ff ci_ff}
set values [run_deck int_charge benches/int_charge.sp $charge]
dict set params int_q_normal_fc [dict get $values q_normal_fc]
dict set params int_q_cal_fc [dict get $values q_cal_fc]
keep $values {cs_ff cs_cal_ff ci_ff}
if {$samples > 0} {
    set differences {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set values [run_deck int_charge_seed$seed benches/int_charge.sp $charge {} [mismatch_header $seed]]
        dict with values {
            lappend differences [expr {$q_normal_fc - $q_cal_fc*$cs_ff/($cs_cal_ff + $cs_ff)}]
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$differences]/double($samples)}]
    set sum 0.0
    foreach difference $differences {
        set sum [expr {$sum + ($difference - $mean)**2}]
    }
    dict set params int_q_sigma_fc [format %.6g [expr {sqrt($sum/($samples - 1.0))}]]
} else {
    dict set params int_q_sigma_fc 0
}

# leakage into sp and sn, and into the loop integrator's summing nodes
set values [run_deck electrode_leak benches/electrode_leak.sp {q_diff_ff}]
dict set params leak_sp_ff [dict get $values q_diff_ff]
set values [run_deck sum_leak benches/sum_leak.sp {leak_sum_pa leak_imbalance_pct}]
keep $values {leak_sum_pa leak_imbalance_pct}

# feedback pulse at the loop bench's vfb
if {![regexp -line {^\.param\s.*\mvfb_bench=([0-9.]+)} [spice_deck::read_text [file join $root benches loop.sp]] -> vfb]} {
    error "benches/loop.sp sets no vfb_bench"
}
set values [run_deck pulse benches/params/feedback_pulse.sp {pulse_us vfb_v} [list vfb_bench $vfb]]
keep $values {pulse_us vfb_v}

dict set params dummy_sigma_ff [format %.6g [dummy_sigma_ff]]

# parameter file, in the order the model documents them
set order {cv_gain_mv_per_ff vn_sense_uv vn_reset_uv vn_summing_uv vn_integral_uv kp a ki cal_gain
    y_offset_mv clamp_mv comp_offset_mv comp_hyst_mv}
foreach sign {p n} {
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend order trim_${sign}_bit${bit}_ff
    }
}
lappend order trim_p_zero_ff trim_n_zero_ff dummy_sigma_ff int_q_normal_fc int_q_cal_fc int_q_sigma_fc \
    leak_sp_ff leak_sum_pa leak_imbalance_pct pulse_us vfb_v cs_ff cs_cal_ff ci_ff
if {[catch {exec git -C $root describe --always --dirty} commit]} {
    set commit unknown
}
set text "# written by scripts/block_params.tcl at $corner on commit $commit\n"
if {$samples == 0} {
    append text "# nominal block runs: int_q_sigma_fc was not measured, so only a run with the charge terms at their nominal values may read this file\n"
}
foreach name $order {
    set value [dict get $params $name]
    if {![regexp $spice_deck::number $value]} {
        error "$name is not a number: $value"
    }
    append text "$name = $value\n"
}
set channel [open [file join $folder params.txt] w]
puts -nonewline $channel $text
close $channel

foreach line [split [string trimright $text \n] \n] {
    if {![string match #* $line]} {
        puts $line
    }
}
dict for {key seconds} $cpu {
    puts "cpu_${key}_s = $seconds"
}
