#!/usr/bin/env tclsh
# Bitstream measurement tests

package require math::fourier

set root [file normalize [file join [file dirname [info script]] ..]]
set measure [file join $root model measure.tcl]
set work [file join $root build measure_test]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]
set record 16384
set settling 400
set tone_bin 26
set band_bins {3 128}
set passed 0
set failed 0

proc input_at {tones n} {
    global pi record
    set value 0.0
    foreach {amplitude bin} $tones {
        set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $record)}]
    }
    return $value
}

# Run the ideal modulator, return its bits and its quantization error
# The loop has two delaying integrators, so the output is the input delayed
# by two bits plus (1 - z^-1)^2 shaped error, and zero quantizes to 1.
proc modulate {tones} {
    global record settling
    set first 0.0
    set second 0.0
    set bits {}
    set errors {}
    for {set n -$settling} {$n < $record} {incr n} {
        set output [expr {$second >= 0 ? 1 : -1}]
        set second [expr {$second + $first - 2 * $output}]
        set first [expr {$first + [input_at $tones $n] - $output}]
        if {$n >= 0} {
            lappend bits [expr {$output > 0 ? 1 : 0}]
            lappend errors [expr {$output - [input_at $tones [expr {$n - 2}]]}]
        }
    }
    return [list $bits $errors]
}

# Integrate the in-band power of a full-rate sequence with a Hann window
proc band_power {samples} {
    global pi band_bins
    set count [llength $samples]
    set window_power 0.0
    set windowed {}
    set n 0
    foreach sample $samples {
        set weight [expr {0.5 - 0.5 * cos(2 * $pi * $n / $count)}]
        set window_power [expr {$window_power + $weight * $weight}]
        lappend windowed [expr {$weight * $sample}]
        incr n
    }
    set spectrum [math::fourier::dft $windowed]
    set power 0.0
    lassign $band_bins first last
    foreach bin [lrange $spectrum $first $last] {
        lassign $bin real imaginary
        set power [expr {$power + 2 * ($real * $real + $imaginary * $imaginary) / ($count * $window_power)}]
    }
    return $power
}

proc write_stream {name header bits {tail end}} {
    global work
    set path [file join $work $name.txt]
    set handle [open $path w]
    if {$header ne ""} {
        puts $handle $header
    }
    puts $handle [join $bits "\n"]
    if {$tail ne ""} {
        puts $handle $tail
    }
    close $handle
    return $path
}

# Run the measurement as a separate process, return exit code, figures and stderr
proc measure {path} {
    global measure work
    set out [file join $work stdout.txt]
    set err [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $measure $path > $out 2> $err} message options]} {
        set code -1
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        }
    }
    set figures [dict create]
    set handle [open $out r]
    foreach line [split [read -nonewline $handle] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $handle
    set handle [open $err r]
    set reason [read -nonewline $handle]
    close $handle
    return [list $code $figures $reason]
}

proc figure {result name} {
    set figures [lindex $result 1]
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return ""
}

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

proc within {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc db {ratio} {
    expr {10 * log10($ratio)}
}

# Expect a refusal: non-zero exit, no figure, one line on stderr
proc refused {name path} {
    lassign [measure $path] code figures reason
    set ok [expr {$code != 0 && [dict size $figures] == 0
                  && $reason ne "" && [llength [split $reason "\n"]] == 1}]
    report $name $ok "exit $code, [dict size $figures] figures, stderr \"$reason\""
}

set header "bits $record tone_bin $tone_bin"
set tone 0.5

# Build the streams
puts "modulating streams of $record bits after $settling settling bits"
lassign [modulate [list $tone $tone_bin]] plain_bits
lassign [modulate [list [expr {$tone / 2}] $tone_bin]] quiet_bits
set plain [write_stream plain $header $plain_bits]
set plain_result [measure $plain]
puts "plain -6 dBFS stream: exit [lindex $plain_result 0], sndr_db [figure $plain_result sndr_db],\
      tone_dbfs [figure $plain_result tone_dbfs]"

# Check the known answers with a second in-band tone
# The quantization floor is taken from the exact error sequence because it
# lies only 10 dB below a -60 dBc tone. Bin 121 sits where the sinc3 droop
# is 0.6 dB, so a missing droop correction fails there.
foreach {case level bin} {1 -50 71 1b -50 121 2 -60 71} {
    set second [expr {$tone * 10 ** ($level / 20.0)}]
    lassign [modulate [list $tone $tone_bin $second $bin]] bits errors
    set result [measure [write_stream second$case $header $bits]]
    set tone_power [expr {$tone ** 2 / 2}]
    set second_power [expr {$second ** 2 / 2}]
    set floor [band_power $errors]
    set expected [db [expr {$tone_power / ($second_power + $floor)}]]
    set reading [figure $result sndr_db]
    report "$case second tone at $level dBc in bin $bin" [within $reading $expected 0.3] \
        [format "sndr_db %s, expected %.3f (quantization floor %.1f dB below the second tone)" \
             $reading $expected [db [expr {$second_power / $floor}]]]
}

# Compare the inverted stream
set inverted_bits [lmap bit $plain_bits {expr {1 - $bit}}]
set inverted_result [measure [write_stream inverted $header $inverted_bits]]
foreach name {sndr_db tone_dbfs} {
    set reading [figure $inverted_result $name]
    set reference [figure $plain_result $name]
    report "3 inverted bits, $name" \
        [expr {[string is double -strict $reference] && [within $reading $reference 0.01]}] \
        "$reading, plain stream $reference"
}

# Name the wrong tone bin in the header
set wrong_result [measure [write_stream wrong_bin "bits $record tone_bin 29" $plain_bits]]
set reading [figure $wrong_result sndr_db]
set reference [figure $plain_result sndr_db]
report "4 header names bin 29" \
    [expr {[string is double -strict $reading] && [string is double -strict $reference]
           && $reading <= $reference - 20}] \
    "sndr_db $reading, plain stream $reference"

# Refuse broken records
refused "5 stream cut to 8192 bits" [write_stream cut $header [lrange $plain_bits 0 8191]]
refused "6 line 2 among the bits" [write_stream digit_two $header [lreplace $plain_bits 100 100 2]]
refused "6 line x among the bits" [write_stream letter_x $header [lreplace $plain_bits 100 100 x]]
refused "7 missing file" [file join $work absent.txt]

# Check the full-scale mapping
set reading [figure $plain_result tone_dbfs]
set expected [expr {20 * log10($tone)}]
report "8 tone_dbfs of the -6 dBFS stream" [within $reading $expected 0.1] \
    [format "%s, expected %.3f" $reading $expected]
set quiet_result [measure [write_stream quiet $header $quiet_bits]]
set quiet_reading [figure $quiet_result tone_dbfs]
set step ""
if {[string is double -strict $reading] && [string is double -strict $quiet_reading]} {
    set step [format %.3f [expr {$reading - $quiet_reading}]]
}
report "8 -12 dBFS stream reads 6.02 dB lower" [within $step [expr {20 * log10(2)}] 0.1] \
    "tone_dbfs $quiet_reading, step $step dB"

# Refuse other malformed records
set handle [open [file join $work empty.txt] w]
close $handle
refused "9 empty file" [file join $work empty.txt]
refused "9 no header" [write_stream no_header "" $plain_bits]
refused "9 garbled header" [write_stream garbled_header "bits $record tone $tone_bin" $plain_bits]
refused "9 no end line" [write_stream no_end $header $plain_bits ""]
refused "9 text after the end line" [write_stream after_end $header $plain_bits "end\n0"]
refused "9 count not a multiple of 16" \
    [write_stream odd_count "bits [expr {$record - 8}] tone_bin $tone_bin" [lrange $plain_bits 8 end]]
refused "9 tone bin above the band" [write_stream high_bin "bits $record tone_bin 200" $plain_bits]
refused "9 tone bin 0" [write_stream zero_bin "bits $record tone_bin 0" $plain_bits]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
