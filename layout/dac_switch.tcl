# DAC1 switch layout

set cell dac_switch
file mkdir build/layout

cellname create dac_switch_parts
load dac_switch_parts
snap internal

proc um {value} {
    return [format %.3fum $value]
}

# Mirror x about the cell axis while the OUTN half is drawn
set width 3.4
set mirror 0

proc mx {x} {
    global width mirror
    return [expr {$mirror ? $width - $x : $x}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [mx $x1]
    set x2 [mx $x2]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hli {y x1 x2} {
    rect li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

proc vm1 {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.185}] [expr {$x + 0.115}] [expr {$y + 0.185}]
}

proc pin {name x y} {
    box values [um [mx $x]] [um $y] [um [mx $x]] [um $y]
    label $name c metal1
}

# Place one finger with its diffusion centred at (x, y); side names the
# gate contact (top, bottom or none)
proc finger {type x y w side} {
    switch $side {
        top {set contacts {topc 1 botc 0}}
        bottom {set contacts {topc 0 botc 1}}
        none {set contacts {topc 0 botc 0}}
    }
    units internal
    box values 0 0 0 0
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l 0.15 nf 1 m 1 guard 0 viagate 0 {*}$contacts]
    load dac_switch_parts
    units microns

    # the generator centres the diffusion and gate contact together
    set shift [expr {$type eq "nfet_01v8" ? 0.155 : 0.18}]
    switch $side {
        top {set y [expr {$y + $shift}]}
        bottom {set y [expr {$y - $shift}]}
    }
    getcell $name child 0 0 parent [um [mx $x]] [um $y]
}

# Set the rows. Each switch is two fingers round its output column, and the
# two halves share the middle reference column.
set pw 10
set nw 4
set yn_bottom 1.54
set yn [expr {$yn_bottom + $nw}]
set yp [expr {$yn + 1.2}]
set height [expr {$yp + $pw + 0.75}]
set xc [expr {$width / 2.0}]
set xpin 0.35

# Draw one half; the OUTN half is the mirror image
proc half {out pgate ngate} {
    global pw nw yn yp xc xpin yn_bottom height

    # Place the fingers, with one gate contact per switch on the inner side
    finger pfet_01v8 [expr {$xc - 0.66}] [expr {$yp + $pw / 2.0}] $pw bottom
    finger pfet_01v8 [expr {$xc - 0.22}] [expr {$yp + $pw / 2.0}] $pw none
    finger nfet_01v8 [expr {$xc - 0.66}] [expr {$yn - $nw / 2.0}] $nw top
    finger nfet_01v8 [expr {$xc - 0.22}] [expr {$yn - $nw / 2.0}] $nw none

    # Strap each pair of gates in poly beside its contact
    rect poly [expr {$xc - 0.825}] [expr {$yp - 0.485}] [expr {$xc - 0.145}] [expr {$yp - 0.155}]
    rect poly [expr {$xc - 0.295}] [expr {$yp - 0.485}] [expr {$xc - 0.145}] [expr {$yp - 0.13}]
    rect poly [expr {$xc - 0.825}] [expr {$yn + 0.11}] [expr {$xc - 0.145}] [expr {$yn + 0.44}]
    rect poly [expr {$xc - 0.295}] [expr {$yn + 0.13}] [expr {$xc - 0.145}] [expr {$yn + 0.44}]

    # Bring the gates out to the edge
    hli [expr {$yp - 0.32}] $xpin [expr {$xc - 0.66}]
    mcon $xpin [expr {$yp - 0.32}]
    pin $pgate $xpin [expr {$yp - 0.2}]
    hli [expr {$yn + 0.275}] $xpin [expr {$xc - 0.66}]
    mcon $xpin [expr {$yn + 0.275}]
    pin $ngate $xpin [expr {$yn + 0.395}]

    # Join the output columns straight across the gap
    vm1 [expr {$xc - 0.44}] $yn $yp
    pin $out [expr {$xc - 0.44}] [expr {($yn + $yp) / 2.0}]

    # Take the reference columns to their rails
    foreach x [list [expr {$xc - 0.88}] $xc] {
        vm1 $x [expr {$yp + $pw}] [expr {$height - 0.48}]
        vm1 $x 1.24 $yn_bottom
    }
}

puts "dac_switch: drawing the OUTP half"
half OUTP PGP NGP
set mirror 1
puts "dac_switch: drawing the OUTN half"
half OUTN PGN NGN
set mirror 0

# Draw the VREFP rail and the n-well tap under it
rect li 0 [expr {$height - 0.48}] $width $height
rect m1 0 [expr {$height - 0.48}] $width $height
rect nsd 0.08 [expr {$height - 0.445}] [expr {$width - 0.08}] [expr {$height - 0.035}]
rect nsc 0.2 [expr {$height - 0.325}] [expr {$width - 0.2}] [expr {$height - 0.155}]
rect mcon 0.2 [expr {$height - 0.325}] [expr {$width - 0.2}] [expr {$height - 0.155}]
rect nwell -0.1 [expr {$yp - 0.5}] [expr {$width + 0.1}] [expr {$height + 0.18}]
pin VREFP 0.1 [expr {$height - 0.24}]

# Draw the VREFN rail
rect m1 0 0.76 $width 1.24
pin VREFN 0.1 1.0

# Draw the VSS rail and substrate tap
rect li 0 0 $width 0.48
rect m1 0 0 $width 0.48
rect psd 0.08 0.035 [expr {$width - 0.08}] 0.445
rect psc 0.2 0.155 [expr {$width - 0.2}] 0.325
rect mcon 0.2 0.155 [expr {$width - 0.2}] 0.325
pin VSS 0.1 0.24

# Flatten, check and write
puts "dac_switch: flattening"
flatten $cell
load $cell
select top cell
drc check
drc catchup
puts "dac_switch: Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
gds write build/layout/$cell.gds
puts "dac_switch: wrote build/layout/$cell.gds"
quit -noprompt
