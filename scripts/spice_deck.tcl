# ngspice decks for command benches: assembly, batch run and figures

namespace eval spice_deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable error_lines {(?i)^\s*(error\M|fatal\M)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|unable to open|cannot open|too (few|many) parameters for subcircuit|^\s*\.?meas\w*\s.*\sfailed|^\s*error:}
}

proc spice_deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this from a signoff command bench"
    }
    return $::env($name)
}

proc spice_deck::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# subcircuits that a netlist defines
proc spice_deck::defined {netlist_text} {
    set names {}
    foreach line [split $netlist_text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# A cell file with the includes of cells that the netlist defines dropped, and
# the includes of other cell files (parents) written out in their place.
proc spice_deck::cell_text {path defined {seen {}}} {
    set path [file normalize $path]
    if {$path in $seen} {
        error "$path includes itself"
    }
    lappend seen $path
    set out {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set target [file join [file dirname $path] $included]
            set cell [string tolower [file rootname [file tail $target]]]
            if {$cell in $defined} {
                continue
            }
            append out [cell_text $target $defined $seen]
            continue
        }
        append out $line\n
    }
    return $out
}

# The deck that ngspice runs: the bench's title line, the corner's header, the
# netlist, the bench's parent cells and its own lines. Bench parts are
# included by whole path, since ngspice runs in the run folder. overrides
# replaces the values of .param names of the bench.
proc spice_deck::assemble {bench {overrides {}} {header {}}} {
    variable root
    if {$header eq ""} {
        set header [environment SIGNOFF_HEADER]
    }
    set netlist [environment SIGNOFF_NETLIST]
    set defined [defined [read_text $netlist]]
    set lines [split [read_text $bench] \n]

    set title [lindex $lines 0]
    set deck "$title\n.include \"[file normalize $header]\"\n.include \"[file normalize $netlist]\"\n"
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set target [file join $root $included]
            set cell [string tolower [file rootname [file tail $target]]]
            if {[file tail [file dirname $target]] eq "cells"} {
                if {$cell ni $defined} {
                    append deck [cell_text $target $defined]
                }
                continue
            }
            if {![file readable $target]} {
                error "$bench includes $included, which cannot be read"
            }
            append deck ".include \"[file normalize $target]\"\n"
            continue
        }
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            foreach {name value} $overrides {
                if {[regsub -nocase "(\[\\s\])${name}\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $line "\\1${name}=${value}" line]} {
                    lappend found $name
                }
            }
        }
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            append deck $line\n "set num_threads=1\n"
            continue
        }
        append deck $line\n
    }
    foreach {name value} $overrides {
        if {$name ni $found} {
            error "$bench has no .param $name to set"
        }
    }
    if {![regexp -nocase {\n\s*\.control\s*\n} $deck]} {
        error "$bench has no .control block"
    }
    append deck [kit_cells $deck $defined]
    append deck ".end\n"
    return [string map [list {$ROOT} $root] $deck]
}

# Kit standard cells that the parent cells use and the netlist does not
# define, copied from the kit's library as signoff does for plain decks
proc spice_deck::kit_cells {deck defined} {
    set wanted {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\s(sg13g2_[a-z0-9_]+)\s*$} $line -> cell]} {
            set cell [string tolower $cell]
            if {$cell ni $defined && $cell ni $wanted} {
                lappend wanted $cell
            }
        }
    }
    if {$wanted eq ""} {
        return ""
    }
    set library [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text {}
    set found {}
    set inside 0
    foreach line [split [read_text $library] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {[string tolower $name] in $wanted}]
            if {$inside} {
                lappend found [string tolower $name]
            }
        }
        if {$inside} {
            append text $line\n
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set inside 0
            }
        }
    }
    foreach cell $wanted {
        if {$cell ni $found} {
            error "$library has no subcircuit $cell"
        }
    }
    return $text
}

# "name = number" lines of a log, after its error lines are checked
proc spice_deck::figures {log {required {}}} {
    variable number
    variable error_lines
    set values [dict create]
    set index 0
    foreach line [split [read_text $log] \n] {
        incr index
        if {[regexp $error_lines $line]} {
            error "$log line $index: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {$name in $required && ![regexp $number $value]} {
                error "$log line $index: $name is not a number: $value"
            }
            if {[regexp $number $value]} {
                dict set values $name $value
            }
        }
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "$log gives no $name"
        }
    }
    return $values
}

# CPU seconds of the children this process has waited for, from /proc
proc spice_deck::children_cpu {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks]} {
            set ticks 100
        }
    }
    set stat [read_text /proc/[pid]/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14])/double($ticks)}]
}

# Runs a deck in the run folder and returns its figures. It fails on a
# non-zero exit, an error line, a missing or unparsed figure.
proc spice_deck::run {name deck required} {
    set folder [environment SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    set start [children_cpu]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set seconds [expr {[children_cpu] - $start}]
    if {$failed && ![file exists $log]} {
        error "ngspice did not run $name: $message"
    }
    if {$failed} {
        set code [lindex $::errorCode 0]
        if {$code eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $::errorCode 2] on $name; see $log"
        }
    }
    set values [figures $log $required]
    dict set values cpu_seconds [format %.1f $seconds]
    return $values
}
