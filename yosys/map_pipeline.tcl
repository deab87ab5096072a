# Synthesises a design of tests/cases/pipeline/ onto the library named by EPTICK_LIB and exits 1
# unless every cell of the result is a cell of that library. The top module names the numbers of
# flip-flops and latches it must map to in its flip_flops and latches attributes, and the library
# cells are told apart by the ff or latch group that Yosys reads from the Liberty file.
# Run as: EPTICK_LIB=lib [EPTICK_DESIGN=tests/cases/pipeline/NAME.sv] yosys -q -c yosys/map_pipeline.tcl

# Yosys ends at once on most errors, with its own ERROR line and exit status 1. The catches
# below name the errors that it hands back to Tcl instead.
proc fail {message} {
    puts stderr "map_pipeline: $message"
    exit 1
}

# Yosys hands a command's output to Tcl through the scratchpad entry result.json.
proc json_of {args} {
    return [yosys tee -q -s result.json {*}$args]
}

# inputs
if {![info exists env(EPTICK_LIB)] || $env(EPTICK_LIB) eq ""} {
    fail "EPTICK_LIB is not set"
}
set lib $env(EPTICK_LIB)
set root [file normalize [file join [file dirname [info script]] ..]]
set design [file join $root tests/cases/pipeline/pipeline.sv]
if {[info exists env(EPTICK_DESIGN)] && $env(EPTICK_DESIGN) ne ""} {
    set design $env(EPTICK_DESIGN)
}
foreach file [list $lib $design] {
    if {![file isfile $file] || ![file readable $file]} {
        fail "no readable file $file"
    }
}
set top [file rootname [file tail $design]]

# Any warning from here on ends Yosys at once with exit status 1, the warning as its error.
yosys logger -werror .*

# library cells by kind
if {[catch {yosys read_liberty $lib}]} {
    fail "Yosys cannot read $lib"
}
set library_cells {}
set kind_of [dict create]
dict for {module figures} [dict get [json_of stat -json] modules] {
    set cell [string trimleft $module \\]
    lappend library_cells $cell
    set types [dict keys [dict get $figures num_cells_by_type]]
    if {[lsearch -glob $types {$_DFF*}] >= 0} {
        dict set kind_of $cell flip-flop
    } elseif {[lsearch -glob $types {$_DLATCH*}] >= 0} {
        dict set kind_of $cell latch
    } else {
        dict set kind_of $cell logic
    }
}
if {[llength $library_cells] == 0} {
    fail "$lib holds no cell"
}
yosys design -save library
yosys design -reset

# the design and the sequencing it asks for
# The frontend's warnings are its own, not Yosys warnings, so every one of them is turned on and
# made an error. Yosys -q hides its diagnostics, so the read is logged to a file of its own.
set fd [file tempfile read_log eptick_map_pipeline.log]
close $fd
set failed [catch {yosys tee -q -o $read_log read_slang -Weverything -Werror $design --top $top}]
set fd [open $read_log r]
set diagnostics [read $fd]
close $fd
file delete $read_log
if {$failed} {
    puts stderr [string trim $diagnostics]
    fail "Yosys cannot read module $top from $design"
}
foreach attribute {flip_flops latches} {
    if {[catch {rtlil::get_attr -mod $top $attribute} bits]} {
        fail "module $top of $design has no $attribute attribute"
    }
    # an integer literal reads as 32 bits; a string or a sized number does not
    if {![regexp {^[01]{32}$} $bits] || [set count [rtlil::get_attr -mod -sint $top $attribute]] < 0} {
        fail "module $top of $design: $attribute is not a whole number"
    }
    set expected($attribute) $count
}

# generic synthesis, then the flip-flops and latches
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
if {[catch {yosys dfflibmap -liberty $lib}]} {
    fail "dfflibmap cannot map every flip-flop and latch of $design onto $lib"
}

# ABC refuses a Liberty library with fewer than three classes of logic function, and the CI
# library has two (the inverters and nand2_1). So ABC maps the logic onto NAND gates and
# inverters, and cellmatch then finds library cells of the same function for them.
yosys abc -g NAND
yosys chtype -map {$_NAND_} gate_nand -map {$_NOT_} gate_not
yosys read_verilog [file join $root yosys/gates.v]
yosys cellmatch -lib library gate_nand gate_not
yosys techmap -map {%$cellmatch}
yosys hierarchy -top $top
yosys opt_clean

# cell counts
set types [dict get [json_of stat -json] modules \\$top num_cells_by_type]
set problems {}
set counts [dict create flip-flop 0 latch 0 logic 0]
set total 0
puts [format "%-32s %9s  %s" cell instances kind]
foreach type [lsort [dict keys $types]] {
    set number [dict get $types $type]
    incr total $number
    if {[dict exists $kind_of $type]} {
        set kind [dict get $kind_of $type]
        dict incr counts $kind $number
    } elseif {[string match {$*} $type]} {
        set kind "Yosys internal"
        lappend problems "$number of $type, a Yosys internal cell left unmapped"
    } elseif {[string match gate_* $type]} {
        set kind "no library cell"
        lappend problems "$number of $type: no cell of $lib has that function"
    } else {
        set kind "not in the library"
        lappend problems "$number of $type, a cell that $lib lacks"
    }
    puts [format "%-32s %9d  %s" $type $number $kind]
}
puts [format "%-32s %9d" total $total]

foreach {kind plural attribute} {flip-flop flip-flops flip_flops latch latches latches} {
    if {[dict get $counts $kind] != $expected($attribute)} {
        lappend problems "[dict get $counts $kind] $plural where $top asks for $expected($attribute)"
    }
}
if {[llength $problems] > 0} {
    fail "$design on $lib:\n  [join $problems "\n  "]"
}

# every instance against its library cell's pins
yosys read_liberty -lib $lib
if {[catch {yosys hierarchy -check -top $top}]} {
    fail "a cell of the mapped $top does not match the pins of its library cell"
}

puts "$design maps onto $lib: [dict get $counts flip-flop] flip-flops, [dict get $counts latch] latches, [dict get $counts logic] logic cells"
exit 0
