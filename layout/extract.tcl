# Simulation netlist of one drawn cell, run by make layout with CELL set

# Magic lists every finger as its own transistor and keeps the shorted
# dummies, and the kit's MOS model costs the same for each of them at every
# Newton iteration. Here the parallel fingers are merged by m, which the kit
# model scales exactly (its mismatch too), and the dummies are dropped. The
# wiring capacitance is Magic's, unchanged.

proc fail {message} {
    puts stderr "extract.tcl: $message"
    quit -noprompt
}

# value with an SI suffix, as ext2spice writes it
proc number {text} {
    array set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([afpnumk]?)$} $text -> mantissa suffix]} {
        if {$suffix eq ""} { return [expr {double($mantissa)}] }
        return [expr {$mantissa * $scale($suffix)}]
    }
    fail "cannot read the number '$text'"
}

# ports in the schematic's order
proc schematic_ports {cell} {
    set file [open cells/$cell.spice]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    fail "no .subckt $cell in cells/$cell.spice"
}

set cell $env(CELL)
set raw build/pex/$cell.raw.spice
set out build/pex/$cell.spice
file mkdir build/pex
file delete -force $raw $out

# flat extraction of the GDS, capacitance only
# Every net takes its name from a label that layout/cint.tcl puts in the top
# cell, which Magic prefers to the generated devices' own labels.
crashbackups stop
drc off
gds read build/gds/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
# Magic reads and writes the .ext file in the working folder.
set root [pwd]
cd build/pex
extract do local
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -o $root/$raw
cd $root

set file [open $raw]
set text [read $file]
close $file
regsub -all {\n\+} $text { } text

# devices and wiring capacitors
set mos {}
set others {}
set capacitors {}
set nets {}
foreach line [split $text \n] {
    switch -glob -- [string index $line 0] {
        X {
            set words [split [regsub -all {\s+} [string trim $line] { }]]
            set model_at -1
            for {set i 1} {$i < [llength $words]} {incr i} {
                if {[string first = [lindex $words $i]] >= 0} break
                set model_at $i
            }
            set model [lindex $words $model_at]
            set terminals [lrange $words 1 [expr {$model_at - 1}]]
            set params [lrange $words [expr {$model_at + 1}] end]
            lappend nets {*}$terminals
            if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
                lappend mos [list $model $terminals $params]
            } else {
                lappend others [list $model $terminals $params]
            }
        }
        C {
            lassign $line name a b value
            if {[number $value] > 0} {
                lappend capacitors [list {*}[lsort [list $a $b]] [number $value]]
            }
            lappend nets $a $b
        }
        M - R - D - Q {
            fail "unexpected element in $raw: $line"
        }
    }
}

# Every net must carry a name from the drawing.
foreach net [lsort -unique $nets] {
    if {[regexp {[#/]|^a_|^w_} $net]} {
        fail "net $net of $cell has no label in the top cell"
    }
}
set ports [schematic_ports $cell]
foreach port $ports {
    if {$port ni $nets} { fail "port $port of the schematic is not in the layout of $cell" }
}

# merge parallel fingers
# Devices are alike when model, gate, bulk, the pair of diffusion nets and
# every parameter but the junction areas agree. The junction areas are summed
# per net and shared out over m, so every net keeps its own total. A finger
# that Magic gave no area on one side (as = 0 makes the kit model compute
# one) is only merged with fingers that have no area there either.
set dummies 0
set fingers 0
set order {}
foreach device $mos {
    lassign $device model terminals params
    lassign $terminals d g s b
    if {$d eq $g && $g eq $s && $s eq $b} {
        incr dummies
        continue
    }
    incr fingers
    array unset p
    array set p {m 1 ad 0 as 0 pd 0 ps 0}
    set rest {}
    foreach param $params {
        lassign [split $param =] key value
        if {$key in {m ad as pd ps}} {
            set p($key) [number $value]
        } else {
            lappend rest $param
        }
    }
    set pair [lsort [list $d $s]]
    if {$d eq [lindex $pair 0]} {
        set area [list $p(ad) $p(as)]
        set perimeter [list $p(pd) $p(ps)]
    } else {
        set area [list $p(as) $p(ad)]
        set perimeter [list $p(ps) $p(pd)]
    }
    set zero [list [expr {[lindex $area 0] == 0}] [expr {[lindex $area 1] == 0}]]
    # The extracted capacitors take the place of the wiring that the kit model
    # estimates for a schematic.
    if {![string match pre_layout=* [lsearch -inline $rest pre_layout=*]]} {
        lappend rest pre_layout=0
    }
    set key [list $model $g $b $pair [lsort $rest] $zero]
    if {![info exists group($key)]} {
        set group($key) [list 0 0 0 0 0]
        lappend order $key
    }
    lassign $group($key) m a0 a1 p0 p1
    set group($key) [list [expr {$m + $p(m)}] \
        [expr {$a0 + $p(m) * [lindex $area 0]}] [expr {$a1 + $p(m) * [lindex $area 1]}] \
        [expr {$p0 + $p(m) * [lindex $perimeter 0]}] [expr {$p1 + $p(m) * [lindex $perimeter 1]}]]
}

# write it, sorted, because Magic's order changes from run to run
set order [lsort $order]
set others [lsort -index 1 $others]
set capacitors [lsort -index 1 [lsort -index 0 $capacitors]]
set total 0.0
foreach capacitor $capacitors {
    set total [expr {$total + [lindex $capacitor 2]}]
}
set temporary $out.part
set file [open $temporary w]
puts $file "* $cell, extracted by Magic from build/gds/$cell.gds with parallel fingers"
puts $file "* merged by m and shorted dummies dropped (generated by layout/extract.tcl)"
puts $file "* [llength $order] MOS devices from $fingers fingers, $dummies dummies dropped,\
    [format %.1f [expr {$total * 1e15}]] fF of wiring"
puts $file ".subckt $cell $ports"
set index 0
foreach key $order {
    lassign $key model g b pair rest
    lassign $pair d s
    lassign $group($key) m a0 a1 p0 p1
    puts $file [format "X%d %s %s %s %s %s %s m=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $index $d $g $s $b $model [join $rest] $m \
        [expr {$a0 / $m}] [expr {$a1 / $m}] [expr {$p0 / $m}] [expr {$p1 / $m}]]
    incr index
}
foreach device $others {
    lassign $device model terminals params
    puts $file "X$index [join $terminals] $model [join $params]"
    incr index
}
set index 0
foreach capacitor $capacitors {
    lassign $capacitor a b value
    puts $file [format "Cw%d %s %s %.6g" $index $a $b $value]
    incr index
}
puts $file ".ends $cell"
close $file
file rename -force $temporary $out
puts "extract.tcl: $out has [llength $order] MOS devices from $fingers fingers, $dummies dummies dropped"
quit -noprompt
