# RZ pulse gates layout

set cell rz_gates
file mkdir build/layout

cellname create rz_gates_parts
load rz_gates_parts
snap internal

proc um {value} {
    return [format %.3fum $value]
}

# Set the rows and the cell outline. The UP half is drawn left of the axis
# and mirrored for the DN half; slot s sits 0.22 um from the next, with S/D
# columns on even slots and gates on odd ones.
set xa 12.5
set width [expr {2 * $xa}]
set yn 4.2
set yp [expr {$yn + 2.7}]
set height [expr {$yp + 4.75}]
set mirror 0

# Set the channel tracks between the rows
set yu [expr {$yp - 0.9}]
set yq [expr {$yu - 0.5}]
set yd [expr {$yq - 0.5}]

# Widen a shared column where the finger width changes, because the short
# finger's gate end must stay 0.075 um from the wide diffusion. Slot -44 is
# widened too, where the N row breaks between two nets. Every slot outside
# a boundary moves out by its extra width.
set boundaries {-6 0.075 -8 0.075 -20 0.075 -38 0.075 -42 0.075 -44 0.12 -46 0.075}

proc sx {s} {
    global xa boundaries
    set x [expr {$xa - 0.2 + 0.22 * $s}]
    foreach {b extra} $boundaries {
        if {$s < $b} {
            set x [expr {$x - $extra}]
        }
    }
    return $x
}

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

proc pin {name x y layer} {
    box values [um [mx $x]] [um $y] [um [mx $x]] [um $y]
    label $name c $layer
}

# Draw li1, met1 and met2 strips between slots or heights
proc hli {y s1 s2} {
    rect li [expr {min([sx $s1], [sx $s2]) - 0.085}] [expr {$y - 0.085}] \
        [expr {max([sx $s1], [sx $s2]) + 0.085}] [expr {$y + 0.085}]
}

proc vli {s y1 y2} {
    rect li [expr {[sx $s] - 0.085}] $y1 [expr {[sx $s] + 0.085}] $y2
}

proc hm1 {y s1 s2} {
    rect m1 [expr {min([sx $s1], [sx $s2]) - 0.115}] [expr {$y - 0.115}] \
        [expr {max([sx $s1], [sx $s2]) + 0.115}] [expr {$y + 0.115}]
}

proc vm1 {s y1 y2} {
    rect m1 [expr {[sx $s] - 0.115}] $y1 [expr {[sx $s] + 0.115}] $y2
}

proc hm2 {y s1 s2} {
    rect m2 [expr {min([sx $s1], [sx $s2]) - 0.13}] [expr {$y - 0.13}] \
        [expr {max([sx $s1], [sx $s2]) + 0.13}] [expr {$y + 0.13}]
}

# Drop an mcon onto a horizontal met1 track
proc mcon {s y} {
    set x [sx $s]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Drop a via from met2 to met1; a stack goes on down to li1
proc via {s y} {
    set x [sx $s]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc stack {s y} {
    set x [sx $s]
    via $s $y
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Place one finger of the kit's device on slot s, the PMOS standing on the
# P row edge and the NMOS hanging from the N row edge. Gate contacts are
# drawn by hand, so the generator draws none.
array set generated {}

proc finger {type s w} {
    global generated yp yn
    set key $type/$w
    if {![info exists generated($key)]} {
        units internal
        box values 0 0 0 0
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l 0.15 nf 1 m 1 guard 0 viagate 0 topc 0 botc 0]
        load rz_gates_parts
        units microns
    }
    set y [expr {$type eq "pfet_01v8" ? $yp + $w / 2.0 : $yn - $w / 2.0}]
    getcell $generated($key) child 0 0 parent [um [mx [sx $s]]] [um $y]
}

# Strap gates in poly along the inner edge of each row. A pad holds a poly
# contact 0.32 um below the P row (clear of its implant) or 0.275 um above
# the N row, as the generator places its own.
proc pstrap {s1 s2} {
    global yp
    rect poly [expr {min([sx $s1], [sx $s2]) - 0.075}] [expr {$yp - 0.485}] \
        [expr {max([sx $s1], [sx $s2]) + 0.075}] [expr {$yp - 0.13}]
}

proc nstrap {s1 s2} {
    global yn
    rect poly [expr {min([sx $s1], [sx $s2]) - 0.075}] [expr {$yn + 0.13}] \
        [expr {max([sx $s1], [sx $s2]) + 0.075}] [expr {$yn + 0.44}]
}

proc pad {s y} {
    set x [sx $s]
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Join the P and N gates of a slot in poly across the channel
proc link {s} {
    global yp yn
    rect poly [expr {[sx $s] - 0.075}] [expr {$yn + 0.13}] [expr {[sx $s] + 0.075}] [expr {$yp - 0.13}]
}

# Join the P and N gates of a slot through pads and li1
proc lilink {s} {
    global yp yn
    pad $s [expr {$yp - 0.32}]
    pad $s [expr {$yn + 0.275}]
    vli $s [expr {$yn + 0.19}] [expr {$yp - 0.235}]
}

# Take a column to a supply rail or into the channel
proc vdd_column {s} {
    global yp height
    vm1 $s [expr {$yp + 0.5}] [expr {$height - 0.48}]
}

proc vss_column {s} {
    global yn
    vm1 $s 0.48 [expr {$yn - 0.3}]
}

proc pdrop {s y} {
    global yp
    vm1 $s $y [expr {$yp + 0.3}]
}

proc nrise {s y} {
    global yn
    vm1 $s [expr {$yn - 0.3}] $y
}

proc through {s} {
    global yp yn
    vm1 $s [expr {$yn - 0.3}] [expr {$yp + 0.3}]
}

# Draw one half: the pulse gate and its drivers beside the axis, the
# direct-path drivers at the outer end
proc half {q up upb dng dpg} {
    global xa yp yn yu yq yd

    # Place the pulse gate, NAND then UP, UPI and UPB drivers
    foreach {s w} {-3 4 -5 4 -7 1} { finger pfet_01v8 $s $w }
    foreach s {-9 -11 -13 -15 -17 -19} { finger pfet_01v8 $s 3 }
    foreach s {-21 -23 -25 -27 -29 -31} { finger pfet_01v8 $s 4 }
    foreach s {-1 -3 -5 -7 -9 -11 -19 -21 -23 -25 -27} { finger nfet_01v8 $s 3 }

    # Place the direct-path NOR and NAND with their drivers
    foreach {s w} {-49 2 -47 2 -45 2 -43 2 -41 1 -39 1 -37 2} { finger pfet_01v8 $s $w }
    foreach {s w} {-49 0.5 -47 0.5 -45 2 -41 1 -39 1 -37 1} { finger nfet_01v8 $s $w }

    # Take the sources to the rails
    foreach s {-4 -8 -12 -16 -20 -24 -28 -32 -46 -42 -38} { vdd_column $s }
    foreach s {0 -8 -12 -20 -24 -28 -50 -46 -38} { vss_column $s }

    # Join the NAND's series node round the bottom of the N row
    vli -2 [expr {$yn - 3.3}] [expr {$yn - 2.9}]
    vli -6 [expr {$yn - 3.3}] [expr {$yn - 2.9}]
    hli [expr {$yn - 3.3}] -2 -6

    # Strap the gates
    pstrap -3 -5
    pstrap -7 -7
    pstrap -9 -19
    pstrap -21 -31
    pstrap -45 -43
    pstrap -37 -37
    nstrap -3 -5
    nstrap -9 -11
    nstrap -21 -27
    nstrap -37 -37

    # Wire CKD into the NAND; the axis carries it to the other half
    lilink -3
    rect li [expr {[sx -3] - 0.085}] [expr {$yu - 0.085}] $xa [expr {$yu + 0.085}]

    # Wire Q to the NAND and to the direct-path gates on met2
    link -7
    pad -7 $yq
    stack -7 $yq
    # The N finger beside the axis takes its contact up in the channel,
    # clear of the CKD contact next to it
    rect poly [expr {[sx -1] - 0.075}] [expr {$yn + 0.13}] [expr {[sx -1] + 0.075}] $yq
    pad -1 $yq
    stack -1 $yq
    link -47
    pad -47 $yq
    hli $yq -47 -46
    stack -46 $yq
    link -41
    pad -41 $yq
    hli $yq -41 -40
    stack -40 $yq
    hm2 $yq -46 -1
    pin $q [sx -20] $yq metal2

    # Wire UPN from the NAND to the UP and UPI drivers
    pdrop -2 $yu
    pdrop -6 $yu
    nrise -4 $yu
    hm1 $yu -2 -8
    mcon -8 $yu
    hli $yu -8 -9
    lilink -9
    link -19

    # Wire UP
    through -10
    pdrop -14 $yu
    hm1 $yu -10 -14
    pin $up [sx -10] $yq metal1

    # Wire UPI to the UPB driver
    through -18
    mcon -18 $yu
    hli $yu -18 -21
    lilink -21

    # Wire UPB
    through -22
    through -26
    pdrop -30 $yu
    hm1 $yu -22 -30
    pin $upb [sx -22] $yq metal1

    # Wire PB from the NOR to the DPGP driver
    pdrop -50 $yu
    nrise -48 $yu
    hm1 $yu -50 -48
    mcon -48 $yu
    hli $yu -48 -45
    link -45
    pad -45 $yu

    # Wire DPGP back to the NAND
    through -44
    mcon -44 $yd
    hli $yd -44 -39
    link -39
    pad -39 $yd
    pin $dpg [sx -44] $yq metal1

    # Wire PA from the NAND to the DNGP driver
    pdrop -40 $yu
    nrise -42 $yu
    hm1 $yu -42 -40
    mcon -40 $yu
    hli $yu -40 -37
    lilink -37

    # Wire DNGP back to the NOR on met2
    through -36
    via -36 $yd
    hm2 $yd -52 -36
    stack -52 $yd
    hli $yd -52 -49
    link -49
    pad -49 $yd
    pin $dng [sx -36] $yq metal1
}

puts "rz_gates: drawing the UP half"
half Q UP UPB DNGP DPGP
set mirror 1
puts "rz_gates: drawing the DN half"
half QB DN DNB DNGN DPGN
set mirror 0

# Share the VSS diffusion across the axis
rect ndiff [sx 0] [expr {$yn - 3}] [expr {$width - [sx 0]}] $yn

# Bring CKD out on met1 at the axis
rect mcon [expr {$xa - 0.085}] [expr {$yu - 0.085}] [expr {$xa + 0.085}] [expr {$yu + 0.085}]
rect m1 [expr {$xa - 0.145}] [expr {$yu - 0.16}] [expr {$xa + 0.145}] [expr {$yu + 0.16}]
pin CKD [expr {$xa + 0.12}] $yu metal1

# Draw the VDD rail and n-well tap
rect li 0 [expr {$height - 0.48}] $width $height
rect m1 0 [expr {$height - 0.48}] $width $height
rect nsd 0.08 [expr {$height - 0.445}] [expr {$width - 0.08}] [expr {$height - 0.035}]
rect nsc 0.2 [expr {$height - 0.325}] [expr {$width - 0.2}] [expr {$height - 0.155}]
rect mcon 0.2 [expr {$height - 0.325}] [expr {$width - 0.2}] [expr {$height - 0.155}]
rect nwell -0.1 [expr {$yp - 0.35}] [expr {$width + 0.1}] [expr {$height + 0.18}]
pin VDD 0.1 [expr {$height - 0.24}] metal1

# Draw the VSS rail and substrate tap
rect li 0 0 $width 0.48
rect m1 0 0 $width 0.48
rect psd 0.08 0.035 [expr {$width - 0.08}] 0.445
rect psc 0.2 0.155 [expr {$width - 0.2}] 0.325
rect mcon 0.2 0.155 [expr {$width - 0.2}] 0.325
pin VSS 0.1 0.24 metal1

# Flatten, check and write
puts "rz_gates: flattening"
flatten $cell
load $cell
select top cell
drc check
drc catchup
puts "rz_gates: Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
gds write build/layout/$cell.gds
puts "rz_gates: wrote build/layout/$cell.gds"
quit -noprompt
