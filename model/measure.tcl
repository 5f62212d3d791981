#!/usr/bin/env tclsh
# Bitstream SNDR measurement

package require math::fourier
package require math::linearalgebra

set bit_rate 64e6
set band 500e3
set ratio 16
set pi [expr {acos(-1)}]

proc fail {reason} {
    puts stderr "measure: $reason"
    exit 1
}

# Read and check a record, return its header figures and its bits as +1 and -1
proc read_stream {path} {
    global bit_rate band
    if {![file isfile $path] || [catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    if {$text eq ""} {
        fail "$path is empty"
    }

    # Strip only the final newline so that a blank line after end is refused
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text "\n"]

    # Parse the header
    if {![regexp {^bits ([1-9][0-9]*) tone_bin (0|[1-9][0-9]*)$} [lindex $lines 0] -> count tone_bin]} {
        fail "missing or garbled header: [string range [lindex $lines 0] 0 60]"
    }

    # Check framing and bits
    set end_line [lsearch -exact $lines end]
    if {$end_line < 0} {
        fail "no end line"
    }
    if {$end_line != [llength $lines] - 1} {
        fail "text after the end line (line [expr {$end_line + 2}])"
    }
    set lines [lrange $lines 1 end-1]
    set bad [lsearch -regexp -not $lines {^[01]$}]
    if {$bad >= 0} {
        fail "line [expr {$bad + 2}] is not 0 or 1"
    }
    if {[llength $lines] != $count} {
        fail "header says $count bits, record holds [llength $lines]"
    }

    # Check record length and tone
    if {$count % 16 != 0} {
        fail "bit count $count is not a multiple of 16"
    }
    if {$tone_bin < 1 || $tone_bin * $bit_rate / $count > $band} {
        fail "tone bin $tone_bin lies outside the band"
    }
    return [list $count $tone_bin [lmap line $lines {expr {2 * $line - 1}}]]
}

# Return the sinc3 magnitude response at f
proc sinc3_gain {f} {
    global bit_rate ratio pi
    set x [expr {$pi * $f / $bit_rate}]
    if {$x == 0} {
        return 1.0
    }
    return [expr {abs(sin($ratio * $x) / ($ratio * sin($x))) ** 3}]
}

proc decimate {samples} {
    global ratio

    # Build the kernel from three running sums
    set kernel 1
    for {set stage 0} {$stage < 3} {incr stage} {
        set wider [lrepeat [expr {[llength $kernel] + $ratio - 1}] 0]
        for {set i 0} {$i < [llength $kernel]} {incr i} {
            for {set j 0} {$j < $ratio} {incr j} {
                lset wider [expr {$i + $j}] [expr {[lindex $wider [expr {$i + $j}]] + [lindex $kernel $i]}]
            }
        }
        set kernel $wider
    }
    set scale [expr {double($ratio) ** 3}]
    set length [llength $kernel]

    # Keep every 16th output whose filter is full
    set output {}
    for {set n [expr {$length - 1}]} {$n < [llength $samples]} {incr n $ratio} {
        set sum 0
        foreach weight $kernel sample [lreverse [lrange $samples [expr {$n - $length + 1}] $n]] {
            incr sum [expr {$weight * $sample}]
        }
        lappend output [expr {$sum / $scale}]
    }
    return $output
}

# Solve a least-squares fit through its normal equations
proc least_squares {columns target} {
    set normal {}
    set right {}
    foreach row_column $columns {
        set row {}
        foreach column $columns {
            set sum 0.0
            foreach a $row_column b $column {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach a $row_column b $target {
            set sum [expr {$sum + $a * $b}]
        }
        lappend right $sum
    }
    if {[catch {math::linearalgebra::solvePGauss $normal $right} solution]} {
        fail "sine fit is singular"
    }
    return $solution
}

# Return cosine, sine and offset columns at omega (radians per sample)
proc sine_columns {times omega} {
    return [list \
        [lmap t $times {expr {cos($omega * $t)}}] \
        [lmap t $times {expr {sin($omega * $t)}}] \
        [lrepeat [llength $times] 1.0]]
}

proc sine_residual {samples times omega fit} {
    lassign $fit a b c
    lmap y $samples t $times {
        expr {$y - $a * cos($omega * $t) - $b * sin($omega * $t) - $c}
    }
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh model/measure.tcl FILE"
    exit 1
}
lassign [read_stream [lindex $argv 0]] count tone_bin samples

# Decimate to 4 MS/s
set decimated [decimate $samples]
set rate [expr {$bit_rate / $ratio}]
set length [llength $decimated]
if {$length < 64} {
    fail "record too short: $length samples after decimation"
}

# Fit the tone at the known frequency
set times {}
for {set m 0} {$m < $length} {incr m} {
    lappend times [expr {$m - ($length - 1) / 2.0}]
}
set omega [expr {2 * $pi * $tone_bin * $bit_rate / $count / $rate}]
set fit [least_squares [sine_columns $times $omega] $decimated]

# Refine the frequency by one Gauss-Newton step
lassign $fit a b
set slopes [lmap t $times {
    expr {$t * ($b * cos($omega * $t) - $a * sin($omega * $t))}
}]
set step [least_squares [list {*}[sine_columns $times $omega] $slopes] \
    [sine_residual $decimated $times $omega $fit]]

# Keep the known frequency when the step exceeds half a bin, which only
# happens when the header names a bin that holds no tone.
set shift [lindex $step 3]
if {abs($shift) <= $pi / $length} {
    set omega [expr {$omega + $shift}]
    set fit [least_squares [sine_columns $times $omega] $decimated]
}
lassign $fit a b
set tone_frequency [expr {$omega * $rate / (2 * $pi)}]
# Correct the tone for the sinc3 droop, as the noise bins are
set amplitude [expr {hypot($a, $b) / [sinc3_gain $tone_frequency]}]
if {$amplitude == 0} {
    fail "fitted tone has zero amplitude"
}

# Window the residual and pad it to a power of two
set residual [sine_residual $decimated $times $omega $fit]
set points 1
while {$points < $length} {
    set points [expr {2 * $points}]
}
set windowed {}
set window_power 0.0
for {set m 0} {$m < $length} {incr m} {
    set weight [expr {0.5 - 0.5 * cos(2 * $pi * $m / ($length - 1))}]
    set window_power [expr {$window_power + $weight * $weight}]
    lappend windowed [expr {$weight * [lindex $residual $m]}]
}
lappend windowed {*}[lrepeat [expr {$points - $length}] 0.0]

# Integrate the in-band power, corrected for the sinc3 droop
# Start at bin 3 because the Hann main lobe of any DC left in the residual
# spans two bins either side, and padding widens it slightly. Dividing by
# the window's power sum makes a noise floor read its true power.
set spectrum [math::fourier::dft $windowed]
set resolution [expr {$rate / $points}]
set last_bin [expr {int(floor($band / $resolution))}]
set noise 0.0
set bin_power [dict create]
for {set k 3} {$k <= $last_bin} {incr k} {
    lassign [lindex $spectrum $k] real imaginary
    set power [expr {2 * ($real * $real + $imaginary * $imaginary) / ($points * $window_power)
                     / [sinc3_gain [expr {$k * $resolution}]] ** 2}]
    dict set bin_power $k $power
    set noise [expr {$noise + $power}]
}
if {$noise <= 0} {
    fail "no residual power in band"
}
set tone_power [expr {$amplitude * $amplitude / 2}]

# Sum three bins around each in-band harmonic
set harmonics {}
foreach order {2 3} {
    set center [expr {round($order * $tone_frequency / $resolution)}]
    if {![dict exists $bin_power [expr {$center - 1}]] || ![dict exists $bin_power [expr {$center + 1}]]} {
        puts stderr "measure: harmonic $order lies outside bins 3 to $last_bin, hd${order}_dbc not printed"
        continue
    }
    set power 0.0
    for {set k [expr {$center - 1}]} {$k <= $center + 1} {incr k} {
        set power [expr {$power + [dict get $bin_power $k]}]
    }
    if {$power <= 0} {
        fail "no power at harmonic $order"
    }
    lappend harmonics $order [expr {10 * log10($power / $tone_power)}]
}

# Print the figures
puts [format "sndr_db = %.3f" [expr {10 * log10($tone_power / $noise)}]]
puts [format "tone_dbfs = %.3f" [expr {20 * log10($amplitude)}]]
foreach {order value} $harmonics {
    puts [format "hd%d_dbc = %.3f" $order $value]
}
puts "bits = $count"
