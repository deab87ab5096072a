# Times one path in OpenSTA with the calculator's SDF and compares the latest arrival at the
# capturing D with the calculator's, within 1 ps. Exits 1 on a missing file, any warning or
# error from OpenSTA, an arc the SDF leaves unannotated that the off-path list does not name,
# or an arrival off by more. The off-path list holds one arc a line as OpenSTA prints it
# ("delay stage1_1/B -> stage1_1/Y"): arcs from a tied input, and arcs of the sequencing
# elements that the timed path never uses.
# Run as: EPTICK_LIB=lib EPTICK_VERILOG=path.v EPTICK_SDC=path.sdc EPTICK_SDF=path.sdf \
#   EPTICK_OFFPATH=path.offpath EPTICK_ARRIVAL=ns [EPTICK_ARRIVAL_MIN=ns] \
#   [EPTICK_ENDPOINT=capture/D] sta -no_init -exit tcl/sdf_check.tcl

proc fail {message} {
    puts stderr "sdf_check: $message"
    exit 1
}

# inputs
foreach name {EPTICK_LIB EPTICK_VERILOG EPTICK_SDC EPTICK_SDF EPTICK_OFFPATH EPTICK_ARRIVAL} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {EPTICK_LIB EPTICK_VERILOG EPTICK_SDC EPTICK_SDF EPTICK_OFFPATH} {
    if {![file isfile $env($name)] || ![file readable $env($name)]} {
        fail "$name: no readable file $env($name)"
    }
}
set expected(max) [string trim $env(EPTICK_ARRIVAL)]
if {[info exists env(EPTICK_ARRIVAL_MIN)] && $env(EPTICK_ARRIVAL_MIN) ne ""} {
    set expected(min) [string trim $env(EPTICK_ARRIVAL_MIN)]
}
foreach delay [array names expected] {
    if {![string is double -strict $expected($delay)]} {
        fail "expected $delay arrival \"$expected($delay)\" is not a number of ns"
    }
}
set endpoint capture/D
if {[info exists env(EPTICK_ENDPOINT)] && $env(EPTICK_ENDPOINT) ne ""} {
    set endpoint $env(EPTICK_ENDPOINT)
}
set tolerance_ns 0.001

# arcs the path never uses
set fd [open $env(EPTICK_OFFPATH) r]
set offpath {}
foreach line [split [read $fd] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(delay|setup|hold) (\S+) -> (\S+)$} $line]} {
        close $fd
        fail "$env(EPTICK_OFFPATH): \"$line\" is not an arc"
    }
    lappend offpath $line
}
close $fd

# the netlist's only module is the top, and the SDF must name it as its design
set fd [open $env(EPTICK_VERILOG) r]
set verilog [read $fd]
close $fd
set modules [regexp -all -inline -line {^\s*module\s+(\w+)} $verilog]
if {[llength $modules] != 2} {
    fail "$env(EPTICK_VERILOG): [expr {[llength $modules] / 2}] modules, not one"
}
set top [lindex $modules 1]
set fd [open $env(EPTICK_SDF) r]
set sdf [read $fd]
close $fd
if {![regexp {\(DESIGN\s+"([^"]*)"\)} $sdf -> design] || $design ne $top} {
    fail "$env(EPTICK_SDF) does not name design $top"
}

# OpenSTA prints warnings and carries on, so the whole run is logged and searched at the end.
set fd [file tempfile log_path eptick_sdf_check.log]
close $fd
log_begin $log_path

proc finish {} {
    global log_path
    log_end
    set fd [open $log_path r]
    set log [read $fd]
    close $fd
    file delete $log_path
    return [regexp -all -line {^(Warning|Error)} $log]
}

if {[catch {
    read_liberty $env(EPTICK_LIB)
    read_verilog $env(EPTICK_VERILOG)
    link_design $top
    read_sdc $env(EPTICK_SDC)
    read_sdf $env(EPTICK_SDF)
} message]} {
    finish
    fail "reading: $message"
}

# OpenSTA falls back on the Liberty for any arc the SDF misses, without a word, so every
# unannotated arc must be one the off-path list names.
set problems {}
if {[catch {
    sta::redirect_string_begin
    report_annotated_delay -cell -report_unannotated
    report_annotated_check -setup -hold -report_unannotated
    set annotation [sta::redirect_string_end]
    foreach {label} {{cell arcs} {cell setup arcs} {cell hold arcs}} {
        if {![regexp -line "^$label\\s+(\\d+)\\s+(\\d+)\\s+(\\d+)\\s*$" $annotation -> total annotated missing]} {
            lappend problems "no \"$label\" line in the annotation report"
        } elseif {$total == 0} {
            lappend problems "$label: none in the design"
        }
    }
    set unannotated 0
    foreach line [split $annotation "\n"] {
        if {[regexp {^\s*(delay|setup|hold)\s+(\S+)\s+->\s+(\S+)\s*$} $line -> kind from to]} {
            incr unannotated
            if {[lsearch -exact $offpath "$kind $from -> $to"] < 0} {
                lappend problems "unannotated $kind arc $from -> $to is on the path or not in the off-path list"
            }
        }
    }
    set missing_all 0
    foreach {label} {{cell arcs} {cell setup arcs} {cell hold arcs}} {
        if {[regexp -line "^$label\\s+(\\d+)\\s+(\\d+)\\s+(\\d+)\\s*$" $annotation -> total annotated missing]} {
            incr missing_all $missing
        }
    }
    if {$missing_all != $unannotated} {
        lappend problems "the summaries count $missing_all unannotated arcs and the lists $unannotated"
    }

    # arrivals at the endpoint, both D edges, in ns
    set to_ns [expr {[sta::unit_scale time] / 1e-9}]
    foreach delay {max min} {
        set arrival($delay) {}
        foreach edge {rise fall} {
            set ends [find_timing_paths -${edge}_to $endpoint -path_delay $delay]
            if {[llength $ends] != 1} {
                lappend problems "$delay $edge to $endpoint: [llength $ends] path ends, not one"
                continue
            }
            set end [lindex $ends 0]
            set last [lindex [get_property $end points] end]
            set pin [get_full_name [get_property $last pin]]
            if {$pin ne $endpoint} {
                lappend problems "$delay $edge path ends at $pin, not $endpoint"
                continue
            }
            set time [expr {[get_property $last arrival] * $to_ns}]
            set start [get_full_name [get_property $end startpoint]]
            puts [format "%s arrival at %s %s: %.6f ns from %s" $delay $endpoint $edge $time $start]
            lappend arrival($delay) $time
        }
    }
    report_checks -to $endpoint -path_delay min_max -digits 6
} message]} {
    finish
    fail "timing: $message"
}

set warnings [finish]
if {$warnings > 0} {
    lappend problems "$warnings warnings or errors from OpenSTA"
}

# the latest max arrival and the earliest min arrival against the calculator's
foreach delay [lsort [array names expected]] {
    if {[llength $arrival($delay)] != 2} {
        continue
    }
    set found [tcl::mathfunc::$delay {*}$arrival($delay)]
    set error [expr {$found - $expected($delay)}]
    if {abs($error) < 5e-7} {
        set error 0.0
    }
    set line [format "%s arrival %.6f ns, expected %.6f ns, off by %.6f ns" $delay $found $expected($delay) $error]
    if {abs($error) > $tolerance_ns} {
        lappend problems "$line, more than $tolerance_ns ns"
    } else {
        puts $line
    }
}

if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "sdf_check: $problem"
    }
    puts stderr $annotation
    exit 1
}
puts "$env(EPTICK_SDF): read clean, every arc on the path annotated ($unannotated off it), arrival within $tolerance_ns ns"
exit 0
