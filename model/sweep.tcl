#!/usr/bin/env tclsh
# Model SNDR against k0 and integrator gain

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model params.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set work $env(SIGNOFF_DIR)
set parameters [file join $work model.params]
make_params $parameters

# Read the parameter file back as a dictionary, keeping each source
set handle [open $parameters r]
set nominal {}
while {[gets $handle line] >= 0} {
    if {![regexp {^(\S+)\s+(\S+)\s+(.*)$} $line -> key value source]} {
        fail "unparsed parameter line: $line"
    }
    dict set nominal $key [list $value $source]
}
close $handle

proc value {set key} {
    return [lindex [dict get $set $key] 0]
}

# Write a variant with some parameters scaled
proc variant {name scales} {
    global nominal work
    set path [file join $work $name.params]
    set handle [open $path w]
    dict for {key entry} $nominal {
        lassign $entry value source
        if {[dict exists $scales $key]} {
            set value [expr {$value * [dict get $scales $key]}]
            set source "$source, scaled by [dict get $scales $key] for the sweep"
        }
        puts $handle [format "%-12s %.9g %s" $key $value $source]
    }
    close $handle
    return $path
}

# k0 is the direct path's weight in units of x2 at the comparator input
set k0 [expr {-[value $nominal direct_v] / ([value $nominal sum_gain] * 0.05)}]
puts [format "k0_nominal = %.4f" $k0]

# Tone run of make sine, noiseless, at every corner of this sweep
set cases [list sine_match {}]
set settings [dict create sine_match {-bits 8192 -settle 150 -amplitude 0.5 -bin 13 -noise 0}]
if {$env(SIGNOFF_CORNER) ne "tt"} {
    set offsets {}
    set gains {}
    set levels_dbfs {}
} else {
    set offsets {-0.1 0.1}
    set gains {0.7 0.85 1.0 1.2 1.4}
    set levels_dbfs {-60 -40 -20 -12 -6 -3 -1}
}
foreach offset $offsets {
    set label [expr {$offset < 0 ? "k0_minus" : "k0_plus"}]
    lappend cases $label [dict create direct_v [expr {($k0 + $offset) / $k0}]]
}
foreach gain $gains {
    set label gain_[string map {. p} $gain]
    set scale [expr {1.0 / $gain}]
    lappend cases $label [dict create c1_f $scale c2_f $scale rc2_s $scale]
}

# Input level, in dBFS, at the corner's own parameters
set levels {}
foreach level $levels_dbfs {
    set label amp_[string map {- m} $level]
    lappend cases $label {}
    dict set levels $label [expr {pow(10.0, $level / 20.0)}]
}

# Run each case with noise on and measure it, two at a time
set running {}
set order {}
foreach {label scales} $cases {
    set path [variant $label $scales]
    set amplitude 0.5
    if {[dict exists $levels $label]} {
        set amplitude [dict get $levels $label]
    }
    set options "-bits 16384 -settle 256 -amplitude $amplitude -bin 26 -noise 1"
    if {[dict exists $settings $label]} {
        set options [dict get $settings $label]
    }
    set bits [file join $work $label.bits]
    set log [file join $work $label.log]
    exec sh -c "tclsh '[file join $root model run_model.tcl]' -params '$path' -out '$bits' \
        $options -metastable 1 -seed 1 > '$log' 2>&1 \
        && tclsh '[file join $root model measure.tcl]' '$bits' >> '$log' 2>&1; echo \$? > '$log.rc'" &
    puts "sweep: running $label"
    lappend order $label
    lappend running $label
    while {[llength $running] >= 2} {
        after 1000
        set still {}
        foreach name $running {
            if {![file exists [file join $work $name.log.rc]] ||
                [file size [file join $work $name.log.rc]] == 0} {
                lappend still $name
            }
        }
        set running $still
    }
}
while {[llength $running]} {
    after 1000
    set still {}
    foreach name $running {
        if {![file exists [file join $work $name.log.rc]] ||
            [file size [file join $work $name.log.rc]] == 0} {
            lappend still $name
        }
    }
    set running $still
}

# Print each case's SNDR
foreach label $order {
    set handle [open [file join $work $label.log.rc] r]
    set code [string trim [read $handle]]
    close $handle
    set handle [open [file join $work $label.log] r]
    set text [read $handle]
    close $handle
    if {$code ne "0" || ![regexp -line {^sndr_db = (\S+)$} $text -> sndr]} {
        fail "$label failed, see [file join $work $label.log]"
    }
    puts "sndr_${label}_db = $sndr"
}
