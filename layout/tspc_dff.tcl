# TSPC flip-flop layout

set cell tspc_dff
file mkdir build/layout

cellname create tspc_dff_parts
load tspc_dff_parts
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw li1 strips of minimum width
proc hli {y x1 x2} {
    rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
}

proc vli {x y1 y2} {
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
}

# Draw met1 strips as wide as the generator's column strips
proc hm1 {y x1 x2} {
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
}

proc vm1 {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Drop an mcon from met1 to li1
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.185}] [expr {$x + 0.115}] [expr {$y + 0.185}]
}

proc pin {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c metal1
}

# Place one kit device with its diffusion centred at (x, y). Its gate
# contact goes on the side named; two fingers get one on each side, as the
# generator alternates them at L = 0.15. The drain is the left column of a
# single finger, and a column gets met1 only where it is wired on met1.
proc device {type x y w nf side args} {
    switch $side {
        top {set contacts {topc 1 botc 0}}
        bottom {set contacts {topc 0 botc 1}}
        both {set contacts {}}
    }
    units internal
    box values 0 0 0 0
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l 0.15 nf $nf m 1 guard 0 viagate 0 {*}$contacts {*}$args]
    load tspc_dff_parts
    units microns

    # the generator centres the device together with its gate contact
    set shift [expr {$type eq "nfet_01v8" ? 0.155 : 0.18}]
    switch $side {
        top {set y [expr {$y + $shift}]}
        bottom {set y [expr {$y - $shift}]}
    }
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Set the rows and the cell outline. Devices that share a column sit
# 0.48 um apart, the generator's own finger pitch: at 0.44 um a gate contact
# comes within 0.2 um of the next gate's end cap.
set yn 2.8
set yp 4.6
set width 9.35
set height 9.68

# Place stage 1 and the stage 2 discharge on one N diffusion
device nfet_01v8 1.02 [expr {$yn - 0.5}] 1 1 bottom viasrc 0
device nfet_01v8 1.50 [expr {$yn - 0.5}] 1 1 top viadrn 0
device nfet_01v8 1.98 [expr {$yn - 0.5}] 1 1 bottom viasrc 0
device pfet_01v8 1.50 [expr {$yp + 0.5}] 1 1 bottom

# Place the stage 2 and stage 3 stacks
device pfet_01v8 2.50 [expr {$yp + 2.0}] 4 1 top viasrc 0
device pfet_01v8 2.98 [expr {$yp + 2.0}] 4 1 bottom viasrc 0 viadrn 0
device pfet_01v8 4.00 [expr {$yp + 1.5}] 3 1 top viasrc 0
device pfet_01v8 4.48 [expr {$yp + 1.5}] 3 1 bottom viadrn 0
device nfet_01v8 4.48 [expr {$yn - 1.0}] 2 1 top viadrn 0

# Place the Q, ZB and QB drivers (the generator takes w per finger)
device pfet_01v8 5.75 [expr {$yp + 1.0}] 2 2 both
device pfet_01v8 6.47 [expr {$yp + 1.0}] 2 1 bottom
device pfet_01v8 8.13 [expr {$yp + 1.0}] 2 2 both
device nfet_01v8 5.53 [expr {$yn - 1.0}] 2 1 top viadrn 0
device nfet_01v8 6.91 [expr {$yn - 0.5}] 1 1 top viasrc 0
device nfet_01v8 7.91 [expr {$yn - 1.0}] 2 1 top viadrn 0

# Set the gate contact rows
set pgate [expr {$yp - 0.32}]
set ngate [expr {$yn + 0.275}]

# Set the channel tracks
set xtrack [expr {$yp - 0.75}]
set ytrack [expr {$yp - 1.1}]
set pintrack [expr {$yp - 1.3}]

# Wire CLK round the left edge
hli [expr {$yp + 4.32}] 0.40 4.00
vli 4.00 [expr {$yp + 3.32}] [expr {$yp + 4.32}]
hli [expr {$yn - 1.275}] 0.40 1.98
vli 0.40 [expr {$yn - 1.275}] [expr {$yp + 4.32}]
mcon 0.40 $pintrack
pin CLK 0.40 [expr {$pintrack + 0.12}]

# Wire D
vli 1.50 $ngate $pgate
mcon 1.50 $pintrack
pin D 1.50 [expr {$pintrack + 0.12}]

# Wire X
vm1 0.80 $yn $xtrack
vm1 1.28 $xtrack $yp
hm1 $xtrack 0.80 2.98
mcon 2.98 $xtrack
vli 2.98 $xtrack $pgate

# Wire Y. MP3's column leaves on li1 to the right of MP3's gate contact,
# because met1 there would come too close to the X contact.
vli 2.20 [expr {$yn - 0.5}] $ytrack
hli $ytrack 2.20 4.48
vli 4.48 $ngate $pgate
rect li 3.20 [expr {$yp - 0.02}] 3.485 [expr {$yp + 0.19}]
vli 3.40 $ytrack [expr {$yp + 0.105}]

# Wire Z. MP6's top gate contact joins the others by a li1 loop round the
# right of the ZB column.
vm1 4.70 $yn $yp
hm1 $ytrack 4.70 5.08
mcon 5.08 $ytrack
hli $ytrack 5.08 7.03
rect li 5.425 [expr {$ngate - 0.085}] 5.615 [expr {$pgate + 0.085}]
vli 6.47 $ytrack $pgate
hli [expr {$yp + 2.32}] 5.99 7.03
vli 7.03 $ngate [expr {$yp + 2.32}]

# Wire Q
vm1 5.75 $yn $yp
pin Q 5.75 $ytrack

# Wire ZB, with the same loop for MP8
vm1 6.69 [expr {$yn - 1.0}] $yp
hm1 $xtrack 6.69 7.45
mcon 7.45 $xtrack
hli $xtrack 7.45 8.95
rect li 7.805 [expr {$ngate - 0.085}] 7.995 [expr {$pgate + 0.085}]
hli [expr {$yp + 2.32}] 8.37 8.95
vli 8.95 $xtrack [expr {$yp + 2.32}]

# Wire QB
vm1 8.13 $yn $yp
pin QB 8.13 $ytrack

# Draw the VDD rail and n-well tap
rect li 0 [expr {$height - 0.48}] $width $height
rect m1 0 [expr {$height - 0.48}] $width $height
rect nsd 0.08 [expr {$height - 0.445}] [expr {$width - 0.08}] [expr {$height - 0.035}]
rect nsc 0.2 [expr {$height - 0.325}] [expr {$width - 0.2}] [expr {$height - 0.155}]
rect mcon 0.2 [expr {$height - 0.325}] [expr {$width - 0.2}] [expr {$height - 0.155}]
rect nwell -0.1 [expr {$yp - 0.5}] [expr {$width + 0.1}] [expr {$height + 0.18}]
foreach x {1.72 2.28 3.78 5.27 6.24 7.65 8.61} {
    vm1 $x $yp [expr {$height - 0.48}]
}
pin VDD 0.1 [expr {$height - 0.24}]

# Draw the VSS rail and substrate tap
rect li 0 0 $width 0.48
rect m1 0 0 $width 0.48
rect psd 0.08 0.035 [expr {$width - 0.08}] 0.445
rect psc 0.2 0.155 [expr {$width - 0.2}] 0.325
rect mcon 0.2 0.155 [expr {$width - 0.2}] 0.325
vm1 1.74 0.48 [expr {$yn - 1.0}]
foreach x {4.26 5.31 7.69} {
    rect li [expr {$x - 0.085}] 0.48 [expr {$x + 0.085}] [expr {$yn - 2.0}]
}
rect li 7.045 0.48 7.215 [expr {$yn - 1.0}]
pin VSS 0.1 0.24

# Flatten, so that each shared S/D column is written as one contact array
puts "tspc_dff: flattening"
flatten $cell
load $cell
select top cell
drc check
drc catchup
puts "tspc_dff: Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
gds write build/layout/$cell.gds
puts "tspc_dff: wrote build/layout/$cell.gds"
quit -noprompt
