# Summing network layout

# Set the resistor lengths in um
set length_a 7.5
set length_b 60.9

set cell sum_network
file mkdir build/layout

cellname create sum_network_parts
load sum_network_parts
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c metal1
}

# Place one res_high_po strip standing on y = bottom, centred on x. The
# generator draws 2.08 um of head beyond each end of the length.
proc strip {width length x bottom} {
    units internal
    box values 0 0 0 0
    set type [expr {$width == 0.35 ? "res_high_po_0p35" : "res_high_po_1p41"}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $width l $length m 1 nx 1 guard 0]
    load sum_network_parts
    units microns
    getcell $name child 0 0 parent [um $x] [um [expr {$bottom + $length / 2.0 + 2.08}]]
}

# Find the head centres; the generator's met1 pad covers 0.03 to 2.135 um from each end
proc head_bottom {bottom} {
    return [expr {$bottom + 1.08}]
}

proc head_top {bottom length} {
    return [expr {$bottom + $length + 3.08}]
}

# Place one row of dummy, RBP, RAP, RAN, RBN and dummy with equal gaps.
# All strips stand on one line, so that each output joins its pair at the
# bottom heads.
set ring 0.41
set gap 0.6
set bottom [expr {$ring + $gap + 0.04}]
set x_dummy_left 1.2
set x_bp [expr {$x_dummy_left + 0.35 + $gap}]
set x_ap [expr {$x_bp + 0.175 + $gap + 0.705}]
set x_an [expr {$x_ap + 1.41 + $gap}]
set x_bn [expr {$x_an + 0.705 + $gap + 0.175}]
set x_dummy_right [expr {$x_bn + 0.35 + $gap}]
set width [expr {$x_dummy_right + 0.175 + $gap + $ring}]
set height [expr {$bottom + $length_b + 4.16 + $gap + $ring}]

puts "sum_network: R_a length $length_a um, R_b length $length_b um"
strip 0.35 $length_b $x_dummy_left $bottom
strip 0.35 $length_b $x_bp $bottom
strip 1.41 $length_a $x_ap $bottom
strip 1.41 $length_a $x_an $bottom
strip 0.35 $length_b $x_bn $bottom
strip 0.35 $length_b $x_dummy_right $bottom

# Join the outputs
set y [head_bottom $bottom]
rect m1 $x_bp [expr {$y - 0.5}] $x_ap [expr {$y + 0.5}]
rect m1 $x_an [expr {$y - 0.5}] $x_bn [expr {$y + 0.5}]
pin OUTP [expr {($x_bp + $x_ap) / 2.0}] $y
pin OUTN [expr {($x_an + $x_bn) / 2.0}] $y

# Label the inputs on met1 tabs above the top heads
foreach {name x length} [list AP $x_ap $length_a AN $x_an $length_a BP $x_bp $length_b BN $x_bn $length_b] {
    set top [expr {$bottom + $length + 4.16}]
    rect m1 [expr {$x - 0.125}] [expr {$top - 0.5}] [expr {$x + 0.125}] [expr {$top + 0.3}]
    pin $name $x [expr {$top + 0.15}]
}

# Draw the substrate tap ring, with met1 on its sides
rect psd 0 0 $width $ring
rect psd 0 [expr {$height - $ring}] $width $height
rect psd 0 0 $ring $height
rect psd [expr {$width - $ring}] 0 $width $height
rect li 0 0 $width $ring
rect li 0 [expr {$height - $ring}] $width $height
rect li 0 0 $ring $height
rect li [expr {$width - $ring}] 0 $width $height
set inner [expr {$ring / 2.0}]
rect psc [expr {$inner - 0.085}] 0.3 [expr {$inner + 0.085}] [expr {$height - 0.3}]
rect psc [expr {$width - $inner - 0.085}] 0.3 [expr {$width - $inner + 0.085}] [expr {$height - 0.3}]
rect psc 0.7 [expr {$inner - 0.085}] [expr {$width - 0.7}] [expr {$inner + 0.085}]
rect psc 0.7 [expr {$height - $inner - 0.085}] [expr {$width - 0.7}] [expr {$height - $inner + 0.085}]
rect m1 0 0 $ring $height
rect m1 [expr {$width - $ring}] 0 $width $height
rect mcon [expr {$inner - 0.085}] 0.3 [expr {$inner + 0.085}] [expr {$height - 0.3}]
rect mcon [expr {$width - $inner - 0.085}] 0.3 [expr {$width - $inner + 0.085}] [expr {$height - 0.3}]
pin VSS 0.05 [expr {$height / 2.0}]

# Tie both heads of each dummy to the ring
foreach y [list [head_bottom $bottom] [head_top $bottom $length_b]] {
    rect m1 0 [expr {$y - 0.5}] $x_dummy_left [expr {$y + 0.5}]
    rect m1 $x_dummy_right [expr {$y - 0.5}] $width [expr {$y + 0.5}]
}

# Flatten and write the cell
puts "sum_network: flattening"
flatten $cell
load $cell
select top cell
drc check
drc catchup
puts "sum_network: Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
gds write build/layout/$cell.gds
puts "sum_network: wrote build/layout/$cell.gds"
quit -noprompt
