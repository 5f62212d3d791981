# StrongARM comparator layout

set cell strongarm
file mkdir build/layout

cellname create $cell
load $cell
snap internal

# format a length in microns
proc um {value} {
    return [format %.3fum $value]
}

# paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# drop an li1 to met1 contact, its met1 overlap stretched along dir
proc mcon {x y {dir v}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# drop a met1 to met2 via; met2 always runs on vertically into a spine
proc via {x y {dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

# stack li1 up to met2
proc stack {x y} {
    mcon $x $y
    via $x $y
}

# draw horizontal met1, vertical met2 and vertical li1
proc track {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc spine {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.18}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.18}]
}

proc listrip {x y1 y2 {half 0.085}} {
    rect li [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# label a net on the metal under a point
proc label_at {name x y layer} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Devices come from the kit's generator with the gate contact on one side
# only, which leaves the S/D columns free on the other. side = 1 puts the
# gate contact above the diffusion, -1 below. Each device is remembered by
# its diffusion centre for the wiring.
array set generated {}
array set device {}

proc place {name type w nf x y side} {
    global generated device cell
    set key $type/$w/$nf
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w [expr {double($w) / $nf}] l 0.15 nf $nf m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 min_allc 0]
    }
    load $cell

    # undo the generator's centring, which includes the gate contact
    set offset [expr {$type eq "nfet" ? -0.155 : -0.18}]
    if {$side > 0} {
        getcell $generated($key) child 0 0 parent [um $x] [um [expr {$y - $offset}]]
    } else {
        getcell $generated($key) v child 0 0 parent [um $x] [um [expr {$y + $offset}]]
    }
    identify $name

    set finger [expr {double($w) / $nf}]
    set device($name) [dict create x $x y $y w $finger nf $nf type $type side $side]

    # join the two gate contacts of a two-finger device; the generator
    # leaves a 0.15 um gap, below poly and li1 spacing
    if {$nf == 2} {
        rect poly [expr {$x - 0.075}] [expr {$y + $side * ($finger / 2.0 + 0.11)}] \
            [expr {$x + 0.075}] [expr {$y + $side * ($finger / 2.0 + 0.44)}]
        rect li [expr {$x - 0.075}] [expr {$y + $side * ($finger / 2.0 + 0.19)}] \
            [expr {$x + 0.075}] [expr {$y + $side * ($finger / 2.0 + 0.36)}]
    }
}

proc dev {name key} {
    global device
    return [dict get $device($name) $key]
}

# S/D column x, counted from the left: 0 and 1 for one finger, 0 to 2 for two
proc column {name index} {
    set x [dev $name x]
    if {[dev $name nf] == 1} {
        return [expr {$x - 0.22 + 0.44 * $index}]
    }
    return [expr {$x - 0.48 + 0.48 * $index}]
}

# gate contact centre
proc gate_y {name} {
    set pad [expr {[dev $name type] eq "nfet" ? 0.275 : 0.32}]
    return [expr {[dev $name y] + [dev $name side] * ([dev $name w] / 2.0 + $pad)}]
}

# far end of the S/D columns, away from the gate contact
proc column_end {name} {
    set half [expr {max([dev $name w] / 2.0 + 0.02, 0.27)}]
    return [expr {[dev $name y] - [dev $name side] * $half}]
}

# tie gate and both columns of a dummy together on li1
proc tie_dummy {name} {
    set x [dev $name x]
    set y [dev $name y]
    set side [dev $name side]
    set pad [expr {[dev $name type] eq "nfet" ? 0.36 : 0.405}]
    rect li [expr {$x - 0.305}] [expr {$y + $side * [dev $name w] / 2.0}] \
        [expr {$x + 0.305}] [expr {$y + $side * ([dev $name w] / 2.0 + $pad)}]
}

# tap rail with li1 and met1 over it
proc rail {y x1 x2 tap contact} {
    rect $tap $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.2}] [expr {$y - 0.24}] [expr {$x2 - 0.2}] [expr {$y + 0.24}]
}

# Rows from the bottom: VSS rail; tail and input pair; NMOS latch with the
# first buffer NMOS; PMOS latch, first buffer PMOS and resets; VDD rail;
# second buffer and SR latch PMOS under their NMOS; VSS rail. The cell is
# mirrored about x = 0. The INP half (left) holds SP and XP, whose latch
# gates are XN, so the XN buffer chain and OUTN sit on the left too.
set y_vss_low 0.0
set y_pair 2.2
set n2_top 6.0
set p1_bottom 8.5
set y_vdd 11.3
set p2_top 13.8
set n3_bottom 16.2
set y_vss_high 19.05

# CLK runs midway between the two latch cross tracks, and the first buffer
# outputs midway between the two SR latch cross tracks, so that both halves
# see the same neighbours
set y_xn_cross [expr {$n2_top + 0.6}]
set y_clk [expr {$n2_top + 1.1}]
set y_xp_cross [expr {$n2_top + 1.6}]
set y_set [expr {$p2_top + 0.85}]
set y_buffer [expr {$p2_top + 1.35}]
set y_out_cross [expr {$p2_top + 1.85}]

set half_width 6.6
set x_edge 6.3

# place tail and input pair
place MT nfet 4 2 0.0 $y_pair 1
place M1 nfet 4 2 -2.16 $y_pair -1
place M2 nfet 4 2 2.16 $y_pair -1
place MD1 nfet 2 1 -3.62 $y_pair -1
place MD2 nfet 2 1 3.62 $y_pair -1

# place NMOS latch and first buffer NMOS, tops aligned
foreach {left right w x} {MBN2 MBP2 0.5 0.74  M3 M4 2 1.94  MD3 MD4 2 3.14} {
    place $left nfet $w 1 -$x [expr {$n2_top - $w / 2.0}] 1
    place $right nfet $w 1 $x [expr {$n2_top - $w / 2.0}] 1
}

# place PMOS latch, first buffer PMOS and resets, bottoms aligned
foreach {left right w x} {MBN1 MBP1 1 0.74  M5 M6 2 1.94  MR1 MR2 1 3.14  MR3 MR4 1 4.34  MD5 MD6 1 5.54} {
    place $left pfet $w 1 -$x [expr {$p1_bottom + $w / 2.0}] -1
    place $right pfet $w 1 $x [expr {$p1_bottom + $w / 2.0}] -1
}

# place second buffer and SR latch PMOS (tops aligned) under their NMOS
foreach {left right w x} {MLN2 MLP2 1 1.18  MLN1 MLP1 2 2.38  MBN3 MBP3 2 3.58} {
    place $left pfet $w 1 -$x [expr {$p2_top - $w / 2.0}] 1
    place $right pfet $w 1 $x [expr {$p2_top - $w / 2.0}] 1
}
foreach {left right w x} {MLN3 MLP3 2 1.18  MLN4 MLP4 2 2.38  MBN4 MBP4 1 3.58} {
    place $left nfet $w 1 -$x [expr {$n3_bottom + $w / 2.0}] -1
    place $right nfet $w 1 $x [expr {$n3_bottom + $w / 2.0}] -1
}

# draw supply rails and well
rail $y_vss_low -$half_width $half_width psd psc
rail $y_vss_high -$half_width $half_width psd psc
rail $y_vdd [expr {-$half_width + 0.6}] [expr {$half_width - 0.6}] nsd nsc
rect m1 -$half_width [expr {$y_vdd - 0.24}] $half_width [expr {$y_vdd + 0.24}]
rect nwell -6.2 [expr {$p1_bottom - 0.5}] 6.2 [expr {$p2_top + 0.5}]

# tie the two VSS rails along both edges
foreach x [list -$x_edge $x_edge] {
    spine $x $y_vss_low $y_vss_high
    via $x $y_vss_low
    via $x $y_vss_high
}

# tail source to the rail
listrip 0.0 $y_vss_low [column_end MT]

# tail gate up to CLK; the spine runs on past the CLK track so that it
# crosses both latch cross tracks alike
stack 0.0 [gate_y MT]
rect m1 -0.145 [expr {[gate_y MT] - 0.115}] 0.145 [expr {[gate_y MT] + 0.115}]
spine 0.0 [gate_y MT] [expr {$y_xp_cross + 0.5}]
via 0.0 $y_clk h
label_at CLK 0.0 [expr {[gate_y MT] + 0.6}] metal2

# join tail drain and both input sources across the row
set y_tail [expr {$y_pair - 0.5}]
foreach x {-2.64 -1.68 -0.48 0.48 1.68 2.64} {
    mcon $x $y_tail
}
track $y_tail -2.64 2.64

# the two halves, written once with m = -1 for the left and 1 for the right
foreach m {-1 1} {
    if {$m < 0} {
        lassign {M1 M3 M5 MR1 MR3 MD1 MD3 MD5 INP} \
            pair nlatch platch reset_x reset_s dummy_pair dummy_nlatch dummy_platch in
        lassign {MBN1 MBN2 MBN3 MBN4 MLN1 MLN2 MLN3 MLN4 OUTN} \
            inv1p inv1n inv2p inv2n nand_b_p nand_a_p nand_a_n nand_b_n out
    } else {
        lassign {M2 M4 M6 MR2 MR4 MD2 MD4 MD6 INN} \
            pair nlatch platch reset_x reset_s dummy_pair dummy_nlatch dummy_platch in
        lassign {MBP1 MBP2 MBP3 MBP4 MLP1 MLP2 MLP3 MLP4 OUTP} \
            inv1p inv1n inv2p inv2n nand_b_p nand_a_p nand_a_n nand_b_n out
    }
    set outer [expr {$m < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]

    # input gate out to the cell edge
    mcon [expr {$m * 2.16}] [gate_y $pair] h
    track [gate_y $pair] [expr {$m * 2.16}] [expr {$m * $half_width}]
    label_at $in [expr {$m * ($half_width - 0.2)}] [gate_y $pair] metal1

    # input drain S up to the NMOS latch source, then out past the dummy
    # and up to its reset, away from the X spine
    set y_stacks [expr {$n2_top - 1.5}]
    set x_s_reset [column $reset_s $inner]
    stack [expr {$m * 2.16}] [expr {$y_pair + 0.6}]
    stack [expr {$m * 2.16}] $y_stacks
    spine [expr {$m * 2.16}] [expr {$y_pair + 0.6}] $y_stacks
    via $x_s_reset $y_stacks h
    track $y_stacks [expr {$m * 2.16}] $x_s_reset
    spine $x_s_reset $y_stacks [expr {$p1_bottom + 0.5}]
    stack $x_s_reset [expr {$p1_bottom + 0.5}]

    # latch drain X up to the PMOS latch and its reset
    set y_x [expr {$p1_bottom + 0.3}]
    stack [column $nlatch $inner] $y_stacks
    stack [column $platch $inner] $y_x
    spine [column $nlatch $inner] $y_stacks $y_x
    mcon [column $reset_x $inner] $y_x
    track $y_x [column $platch $inner] [column $reset_x $inner]

    # latch gates and first buffer gates: two li1 strips joined at the
    # NMOS gate contacts, and a cross track to the other half's X spine
    listrip [dev $nlatch x] [gate_y $nlatch] [gate_y $platch] 0.165
    listrip [dev $inv1n x] [gate_y $inv1n] [gate_y $inv1p] 0.165
    rect li [dev $nlatch x] [expr {[gate_y $nlatch] - 0.085}] \
        [dev $inv1n x] [expr {[gate_y $nlatch] + 0.085}]
    set y_cross [expr {$m < 0 ? $y_xn_cross : $y_xp_cross}]
    mcon [dev $inv1n x] $y_cross h
    via [expr {-$m * 1.72}] $y_cross h
    track $y_cross [dev $inv1n x] [expr {-$m * 1.72}]

    # reset gates down to the CLK track
    foreach name [list $reset_x $reset_s] {
        listrip [dev $name x] $y_clk [gate_y $name]
        mcon [dev $name x] $y_clk h
    }
    track $y_clk 0.0 [dev $reset_s x]

    # PMOS sources up to VDD
    foreach name [list $inv1p $platch $reset_x $reset_s] {
        listrip [column $name $outer] [column_end $name] $y_vdd
    }

    # first buffer NMOS source and the NMOS latch dummy to the VSS edge
    # spine; the input pair dummy likewise
    set y_sink [dev $inv1n y]
    tie_dummy $dummy_nlatch
    mcon [column $inv1n $outer] $y_sink
    mcon [column $dummy_nlatch $outer] $y_sink
    track $y_sink [column $inv1n $outer] [expr {$m * $x_edge}]
    via [expr {$m * $x_edge}] $y_sink h
    tie_dummy $dummy_pair
    mcon [column $dummy_pair $outer] $y_pair
    track $y_pair [column $dummy_pair $outer] [expr {$m * $x_edge}]
    via [expr {$m * $x_edge}] $y_pair h

    # PMOS row dummy to VDD
    tie_dummy $dummy_platch
    foreach index {0 1} {
        listrip [column $dummy_platch $index] [column_end $dummy_platch] $y_vdd
    }

    # first buffer output up to the second buffer gate; the spine runs on
    # past both SR latch cross tracks so that each output crosses both alike
    set x_b [expr {$m * 0.52}]
    stack $x_b $y_sink
    stack $x_b [expr {$p1_bottom + 0.5}]
    spine $x_b $y_sink [expr {$y_out_cross + 0.35}]
    via $x_b $y_buffer h
    mcon [dev $inv2p x] $y_buffer h
    track $y_buffer $x_b [dev $inv2p x]

    # second buffer and SR latch supplies: PMOS down to VDD, NMOS up to VSS
    foreach name [list $inv2p $nand_b_p $nand_a_p] {
        listrip [column $name $outer] $y_vdd [column_end $name]
    }
    foreach name [list $inv2n $nand_b_n] {
        listrip [column $name $outer] [column_end $name] $y_vss_high
    }

    # gates: PMOS and NMOS of each column joined on li1
    foreach {p n} [list $inv2p $inv2n $nand_b_p $nand_b_n $nand_a_p $nand_a_n] {
        listrip [dev $p x] [gate_y $p] [gate_y $n] 0.165
    }

    # second buffer output to the latch input
    set y_row [expr {$p2_top - 0.5}]
    stack [column $inv2p $inner] $y_row
    stack [column $inv2n $inner] [dev $inv2n y]
    spine [column $inv2p $inner] $y_row [dev $inv2n y]
    via [column $inv2p $inner] $y_set h
    mcon [dev $nand_b_p x] $y_set h
    track $y_set [column $inv2p $inner] [dev $nand_b_p x]

    # NAND output: both PMOS drains and the upper NMOS drain
    set x_out [column $nand_a_p $inner]
    stack $x_out $y_row
    mcon [column $nand_b_p $inner] $y_row
    track $y_row $x_out [column $nand_b_p $inner]
    stack $x_out [dev $nand_a_n y]
    spine $x_out $y_row [dev $nand_a_n y]
    label_at $out $x_out [expr {$y_row + 0.55}] metal2

    # NAND stack node between the two NMOS, over the devices on li1
    set y_top [expr {[column_end $nand_a_n] + 0.17}]
    listrip [column $nand_a_n $outer] [column_end $nand_a_n] [expr {$y_top + 0.17}]
    listrip [column $nand_b_n $inner] [column_end $nand_b_n] [expr {$y_top + 0.17}]
    rect li [expr {[column $nand_a_n $outer] - $m * 0.085}] $y_top \
        [expr {[column $nand_b_n $inner] + $m * 0.085}] [expr {$y_top + 0.17}]

    # NAND output across to the other half's feedback gate
    set y_cross [expr {$m < 0 ? $y_out_cross : $y_set}]
    via $x_out $y_cross h
    mcon [expr {-$m * 1.18}] $y_cross h
    track $y_cross $x_out [expr {-$m * 1.18}]
}

# label the supplies
label_at VDD 0.0 [expr {$y_vdd + 0.2}] metal1
label_at VSS 0.0 [expr {$y_vss_low + 0.2}] metal1

gds write build/layout/$cell.gds
quit -noprompt
