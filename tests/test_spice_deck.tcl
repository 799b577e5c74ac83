# Tests of scripts/spice_deck.tcl, run with: tclsh tests/test_spice_deck.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spice_deck.tcl]

set passed 0
set failed 0
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice_deck_test.[pid]]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc expect {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: got {$result}, expected {$expected}"
    }
}

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} result]} {
        if {[regexp $pattern $result]} {
            incr ::passed
            return
        }
        puts "FAIL $name: wrong error {$result}"
    } else {
        puts "FAIL $name: no error, got {$result}"
    }
    incr ::failed
}

# figures of a log
set log [write good.log "Circuit: known\nNo. of Data Rows : 1\ngain = 3.6115\nvn_uv = 2.0694e+00\nlabel = text\n"]
expect "known answer" {
    set values [spice_deck::figures $log {gain vn_uv}]
    list [dict get $values gain] [dict get $values vn_uv] [dict exists $values label]
} {3.6115 2.0694e+00 0}
expect "negative and bare decimals" {
    dict get [spice_deck::figures [write signs.log "a = -.5\nb = +7.\n"] {a b}] a
} {-.5}

set log [write garbled.log "gain = 3.61.15\nvn_uv = 2.0\n"]
expect_error "garbled value" {spice_deck::figures $log {gain vn_uv}} {gain is not a number}
set log [write nan.log "gain = nan\n"]
expect_error "nan value" {spice_deck::figures $log {gain}} {gain is not a number}
set log [write empty.log "gain = \n"]
expect_error "empty value" {spice_deck::figures $log {gain}} {gain is not a number}
set log [write short.log "gain = 3.6\n"]
expect_error "missing figure" {spice_deck::figures $log {gain vn_uv}} {gives no vn_uv}
expect_error "missing log" {spice_deck::figures [file join $scratch none.log] {gain}} {cannot read}
set log [write error.log "gain = 3.6\nError: no such vector v(x)\n"]
expect_error "error line" {spice_deck::figures $log {gain}} {line 2: Error}
set log [write measure.log "gain = 3.6\n meas tran tx when v(a)=2 rise=1 failed!\n"]
expect_error "failed measure" {spice_deck::figures $log {gain}} {failed}
set log [write stop.log "doAnalyses: TRAN:  Timestep too small; time = 4.6e-04\n"]
expect_error "solver stop" {spice_deck::figures $log {}} {Timestep too small}

# assembly against a netlist that defines the leaf cells
set env(SIGNOFF_HEADER) [write header.spice ".param vdd=1.2\n"]
set env(SIGNOFF_NETLIST) [write cells.spice ".subckt cint_ota a b\n.ends\n.subckt cint_switches a b\n.ends\n"]
set bench [write bench.sp "title line\n.include benches/references.spice\n.include cells/charge_integrator.spice\n.include cells/cint_ota.spice\n.param count=4 width={2*count}\nb1 x 0 v=1 \$ \$ROOT\n.control\nrun\n.endc\n.end\n"]
set deck [spice_deck::assemble $bench {width 7}]
expect "title first" {lindex [split $deck \n] 0} {title line}
expect "parent written out" {regexp {\.subckt charge_integrator} $deck} 1
expect "leaf includes dropped" {regexp -nocase {include\s+\S*cint_(ota|switches)} $deck} 0
expect "bench part by whole path" {regexp "include \"$spice_deck::root/benches/references.spice\"" $deck} 1
expect "root replaced" {regexp "\\\$ $spice_deck::root\n" $deck} 1
expect "parameter set" {regexp {\.param count=4 width=7\n} $deck} 1
expect "one thread" {regexp {\.control\nset num_threads=1\n} $deck} 1
expect "one end" {regexp -all {\n\.end\n} $deck} 1
expect_error "unknown parameter" {spice_deck::assemble $bench {height 3}} {no .param height}
expect_error "missing bench" {spice_deck::assemble [file join $scratch none.sp]} {cannot read}
set plain [write plain.sp "title\nr1 a 0 1k\n.end\n"]
expect_error "no control block" {spice_deck::assemble $plain} {no .control block}
unset env(SIGNOFF_NETLIST)
expect_error "no netlist" {spice_deck::assemble $bench} {SIGNOFF_NETLIST is not set}

# a whole run through ngspice: a divider with a known answer, and a broken deck
set env(SIGNOFF_NETLIST) [write empty_cells.spice "* no cells\n"]
set env(SIGNOFF_DIR) $scratch
set divider [write divider.sp "divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet ratio = v(b)/v(a)\necho \"ratio = \$&ratio\"\n.endc\n.end\n"]
set values [spice_deck::run divider [spice_deck::assemble $divider] {ratio}]
expect "ngspice known answer" {format %.4f [dict get $values ratio]} {0.7500}
expect "ngspice CPU time" {expr {[dict get $values cpu_seconds] >= 0}} 1
set broken [write broken.sp "broken\nv1 a 0 1.2\nr1 a b 1k\n.control\nop\necho \"ratio = \$&ratio\"\n.endc\n.end\n"]
expect_error "ngspice broken deck" {spice_deck::run broken [spice_deck::assemble $broken] {ratio}} {broken.log line [0-9]+: Error}

# kit cells that a parent uses and the netlist lacks
if {[info exists env(PDK_ROOT)]} {
    expect "kit cell of a parent" {
        set text [spice_deck::kit_cells "xout out in vdd vss sg13g2_buf_2\nxinv a b vdd vss sg13g2_inv_1\n" {sg13g2_inv_1}]
        list [regexp -all -nocase {\.subckt\s+sg13g2_buf_2\s} $text] [regexp -all -nocase {\.subckt\s+sg13g2_inv_1\s} $text] [regexp -all -nocase {\.ends} $text]
    } {1 0 1}
    expect "no kit cell wanted" {spice_deck::kit_cells "xinv a b vdd vss sg13g2_inv_1\n" {sg13g2_inv_1}} {}
    expect_error "unknown kit cell" {spice_deck::kit_cells "xq a b vdd vss sg13g2_nokit_9\n" {}} {has no subcircuit sg13g2_nokit_9}
} else {
    incr failed
    puts "FAIL kit cells: PDK_ROOT is not set"
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
