# ----------------------------------------------------------------------------
# odometer.tcl : one aging measurement at tt, step by step
# ----------------------------------------------------------------------------

set out build/odometer
set labels {
    trim_code    "trim code"
    n1           "N1"
    shift_mv     "aging step on the stress ring (mV of threshold)"
    n2           "N2"
    measured_pct "stress frequency shift from the ring periods (%)"
    derived_pct  "df/f from N1 and N2 (%)"
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# signoff prints a bench's figures only when the bench ends, so the bench's
# own log is followed while it runs.

file delete -force $out
set signoff [open "|signoff sim signoff/lipod.toml shift --corner tt --at shift_pct=1.0 -j 1 --out $out 2>@1" r]
fconfigure $signoff -blocking 0
set summary {}
set log {}
set offset 0
set running 1

proc follow {} {
    global log offset labels
    if {$log eq ""} {
        set found [glob -nocomplain [file join $::out spec shift * command.log]]
        if {[llength $found] != 1} return
        set log [lindex $found 0]
    }
    set channel [open $log r]
    seek $channel $offset
    set text [read $channel]
    close $channel
    set end [string last \n $text]
    if {$end < 0} return
    incr offset [string length [encoding convertto utf-8 [string range $text 0 $end]]]
    foreach line [split [string range $text 0 [expr {$end - 1}]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [dict exists $labels $name]} {
            puts [format "  %-50s %s" [dict get $labels $name] $value]
        }
    }
}

while {$running} {
    append summary [read $signoff]
    if {[eof $signoff]} {
        set running 0
    } else {
        after 1000
    }
    follow
}
fconfigure $signoff -blocking 1
if {[catch {close $signoff} message]} {
    puts $summary
    puts "odometer: signoff sim failed"
    exit 1
}
puts "\n$summary"
