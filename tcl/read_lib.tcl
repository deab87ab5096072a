# Reads the Liberty file named by EPTICK_LIB and exits 1 on any warning or error.
# Run as: EPTICK_LIB=path sta -no_init -exit tcl/read_lib.tcl

if {![info exists env(EPTICK_LIB)]} {
    puts stderr "EPTICK_LIB is not set"
    exit 2
}
set lib $env(EPTICK_LIB)

# OpenSTA prints reader warnings and carries on, so a log of the read is kept and searched.
set fd [file tempfile log_path eptick_read_lib.log]
close $fd

log_begin $log_path
set failed [catch {read_liberty $lib} message]
log_end

set fd [open $log_path r]
set log [read $fd]
close $fd
file delete $log_path

if {$failed} {
    puts stderr $message
    exit 1
}

set warnings [regexp -all -line {^(Warning|Error)} $log]
if {$warnings > 0} {
    puts stderr "$lib: $warnings warnings from OpenSTA"
    exit 1
}
puts "$lib: read clean"
exit 0
