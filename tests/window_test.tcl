#!/usr/bin/env tclsh
# Agreement window tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model window.tcl]
set work [file join $root build window_test]
file delete -force $work
file mkdir $work

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name: $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) <= 1e-12}
}

# Build 1000 decisions, y +1 up to decision 560 and -1 after it
# x1 is 0.5 at the start, 4.0 elsewhere and the given values at chosen decisions.
proc synthetic {x1_at {count 1000}} {
    set states {}
    for {set k 1} {$k <= $count} {incr k} {
        set y [expr {$k <= 560 ? 1 : -1}]
        set x1 4.0
        if {$k == 51} {
            set x1 0.5
        }
        if {[dict exists $x1_at $k]} {
            set x1 [dict get $x1_at $k]
        }
        lappend states [list $k $y $x1]
    }
    return $states
}

proc write_text {name text} {
    global work
    set path [file join $work $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Expect an error from a script, report its message
proc refused {name script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1}] [expr {$code == 1 ? "refused: $message" : "accepted: $message"}]
}

# Check a window with a known end and mean
# x1 returns at decision 600, which lies before 850 and must not end the window.
# The window ends at 901 and sums decisions 51 to 900, which hold 510 times +1 and 340 times
# -1, so the mean is 0.2.
puts "window of synthetic states"
set states [synthetic {600 0.6 901 1.9 902 0.5}]
set result [window::measure $states]
report "1 window end" [expr {[dict get $result end] == 901}] "end [dict get $result end], expected 901"
report "1 window length" [expr {[dict get $result length] == 850}] "length [dict get $result length], expected 850"
report "1 mean" [near [dict get $result mean] 0.2] "mean [dict get $result mean], expected 0.2"
report "1 drift" [near [dict get $result drift] [expr {1.4 / 850}]] \
    "drift [dict get $result drift], expected [expr {1.4 / 850}]"

# Check the edges of the return interval
set result [window::measure [synthetic {850 2.0}]]
report "2 x1 exactly 1.5 units away at 850" [expr {[dict get $result end] == 850}] "end [dict get $result end]"
set result [window::measure [synthetic {849 0.5 950 -1.0}]]
report "2 return at 950" [expr {[dict get $result end] == 950}] "end [dict get $result end]"

# Refuse x1 that does not come back
puts "x1 that does not return"
refused "3 no return" {window::measure [synthetic {}]}
refused "3 return at 951 only" {window::measure [synthetic {951 0.5}]}
refused "3 states end before the return" {window::measure [synthetic {} 900]}
refused "3 states end before 850" {window::measure [synthetic {} 800]}

# Pick the larger error in either order
puts "largest error"
set value [window::mean_error {{0.253 0.25} {-0.493 -0.5}}]
report "4 errors 0.003 then 0.007" [near $value 0.007] "$value"
set value [window::mean_error {{0.257 0.25} {-0.497 -0.5}}]
report "4 errors 0.007 then 0.003" [near $value 0.007] "$value"
set value [window::mean_error {{0.24 0.25} {-0.5 -0.498}}]
report "5 negative differences" [near $value 0.01] "$value, expected 0.01"
set value [window::mean_error {{0.25 0.254} {-0.5 -0.503}}]
report "5 negative differences, larger first" [near $value 0.004] "$value, expected 0.004"
refused "5 mean of nan" {window::mean_error {{0.25 nan} {-0.5 -0.5}}}
refused "5 mean of inf" {window::mean_error {{0.25 0.25} {inf -0.5}}}

# Read states files
puts "states files"
set lines {}
foreach state [synthetic {901 1.9}] {
    lappend lines [join $state " "]
}
set good [write_text good "[join $lines \n]\n"]
set read [window::read_states $good]
set result [window::measure $read]
report "6 file read back" [expr {[llength $read] == 1000 && [dict get $result end] == 901
                                 && [near [dict get $result mean] 0.2]}] \
    "[llength $read] decisions, end [dict get $result end], mean [dict get $result mean]"
window::write_states [file join $work written.txt] $read
set again [window::read_states [file join $work written.txt]]
report "6 written file read back" [expr {$again eq $read}] "[llength $again] decisions"

refused "7 missing file" {window::read_states [file join $work absent.txt]}
refused "7 empty file" {window::read_states [write_text empty ""]}
refused "7 garbled line" {window::read_states [write_text garbled [join [lreplace $lines 99 99 "100 +1 0.3 x"] \n]]}
refused "7 y of 0" {window::read_states [write_text zero_y [join [lreplace $lines 99 99 "100 0 0.3"] \n]]}
refused "7 x1 of nan" {window::read_states [write_text nan_x1 [join [lreplace $lines 99 99 "100 1 nan"] \n]]}
refused "7 blank line" {window::read_states [write_text blank [join [linsert $lines 500 ""] \n]]}
refused "8 missing decision" {window::read_states [write_text missing [join [lreplace $lines 499 499] \n]]}
refused "8 repeated decision" {window::read_states [write_text repeated [join [linsert $lines 500 [lindex $lines 499]] \n]]}
refused "8 counting from 0" {window::read_states [write_text from_zero [join [linsert $lines 0 "0 -1 0.0"] \n]]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
