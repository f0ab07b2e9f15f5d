# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl </dev/null

drc off
snap internal
# start from an empty folder, since load would reopen an old column.mag and paint over it
file delete -force build/layout
file mkdir build/layout
cd build/layout
load column -silent
cellname delete (UNNAMED)

set cell_width 5.2
set cell_height 3.3

# drawing frame of the block being drawn: origin and vertical mirror
set frame {0 0 1}

proc at {x y} {
    lassign $::frame ox oy sy
    return [list [expr {$ox + $x}] [expr {$oy + $sy * $y}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax ay
    lassign [at $x2 $y2] bx by
    box [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
    paint $layer
}

# wires end half their width beyond the points given
proc hwire {layer x1 x2 y {width 0.16}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.16}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# lines that run through the column and abut the next one
proc rail {layer y width} {
    set half [expr {$width / 2.0}]
    rect $layer 0 [expr {$y - $half}] $::cell_width [expr {$y + $half}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias with pads large enough for the minimum metal areas
proc via1 {x y} {
    square metal1 $x $y 0.155
    square metal2 $x $y 0.19
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.1
}

proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.19
    square via3 $x $y 0.1
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc supply_stack {x y} {
    stack $x $y
    via3 $x $y
}

proc polycontact {x y} {
    square poly $x $y 0.15
    square pc $x $y 0.08
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# a port label on metal painted in the top cell
proc pin {name layer x y} {
    square $layer $x $y 0.1
    lassign [at $x $y] px py
    box $px $py $px $py
    label $name c $layer
    port make
}

# an inner net named as in the schematic, for probes
proc net_label {name layer x y} {
    square $layer $x $y 0.1
    lassign [at $x $y] px py
    box $px $py $px $py
    label $name c $layer
}

# substrate and well ties, long enough for the minimum implant area
proc ptie {x y} {
    rect psd [expr {$x - 0.4}] [expr {$y - 0.18}] [expr {$x + 0.4}] [expr {$y + 0.18}]
    square psc $x $y 0.08
    hwire metal1 [expr {$x - 0.05}] [expr {$x + 0.05}] $y
}

proc ntie {x y} {
    rect nsd [expr {$x - 0.4}] [expr {$y - 0.18}] [expr {$x + 0.4}] [expr {$y + 0.18}]
    square nsc $x $y 0.08
    hwire metal1 [expr {$x - 0.05}] [expr {$x + 0.05}] $y
}

# a device from the kit's generator, centred on (x, y), without gate contacts or vias
proc device {type name x y w l} {
    lassign [at $x $y] cx cy
    box $cx $cy $cx $cy
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    lassign [select bbox] x1 y1 x2 y2
    move e [expr {$cx - ($x1 + $x2) / 2.0}]
    move n [expr {$cy - ($y1 + $y2) / 2.0}]
    select clear
}

# bitcell, mirrored on every other row so that neighbours share their rails
proc bitcell {index ox oy sy} {
    set ::frame [list $ox $oy $sy]
    set access_left 0.6
    set left 1.8
    set right 3.4
    set access_right 4.6
    set middle 2.6
    set wordline_y 0.6
    set nmos_y 1.25
    set pmos_y 2.65
    set q_y 1.73
    set qb_y 2.11

    device nmos xma1_$index $access_left $nmos_y 0.15 0.13
    device nmos xmn1_$index $left $nmos_y 0.3 0.13
    device nmos xmn2_$index $right $nmos_y 0.3 0.13
    device nmos xma2_$index $access_right $nmos_y 0.15 0.13
    device pmos xmp1_$index $left $pmos_y 0.15 0.13
    device pmos xmp2_$index $right $pmos_y 0.15 0.13

    # rails and ties
    rail metal1 0 0.3
    rail metal1 $::cell_height 0.3
    ptie $middle 0
    ntie $middle $::cell_height
    rect nwell 0 2.15 $::cell_width [expr {$::cell_height + 0.45}]
    via1 3.1 0
    rect metal2 2.95 0 3.25 $::cell_height
    via1 2.1 $::cell_height
    rect metal2 1.95 0 2.25 $::cell_height

    # pull-down and pull-up sources
    hwire metal1 [expr {$left + 0.2}] [expr {$right - 0.2}] $nmos_y
    vwire metal1 $middle 0 $nmos_y
    hwire metal1 [expr {$left + 0.2}] [expr {$right - 0.2}] $pmos_y
    vwire metal1 $middle $pmos_y $::cell_height

    # storage nodes
    set q_x [expr {$left - 0.285}]
    set qb_x [expr {$right + 0.285}]
    hwire metal1 [expr {$access_left + 0.2}] [expr {$left - 0.2}] $nmos_y
    vwire metal1 $q_x $nmos_y $pmos_y
    hwire metal1 [expr {$right + 0.2}] [expr {$access_right - 0.2}] $nmos_y
    vwire metal1 $qb_x $nmos_y $pmos_y

    # gates, cross-coupled
    vwire poly $left $nmos_y $pmos_y 0.13
    vwire poly $right $nmos_y $pmos_y 0.13
    hwire poly $left [expr {$left + 0.42}] $qb_y 0.13
    polycontact [expr {$left + 0.42}] $qb_y
    hwire metal1 [expr {$left + 0.42}] $qb_x $qb_y
    hwire poly [expr {$right - 0.42}] $right $q_y 0.13
    polycontact [expr {$right - 0.42}] $q_y
    hwire metal1 $q_x [expr {$right - 0.42}] $q_y

    # wordline on metal3
    foreach {gate contact} [list $access_left [expr {$access_left + 0.42}] $access_right [expr {$access_right - 0.42}]] {
        vwire poly $gate $wordline_y $nmos_y 0.13
        hwire poly [expr {min($gate, $contact)}] [expr {max($gate, $contact)}] $wordline_y 0.13
        polycontact $contact $wordline_y
        stack $contact $wordline_y
    }
    rail metal3 $wordline_y 0.3

    # bitlines on metal2
    via1 [expr {$access_left - 0.285}] $nmos_y
    via1 [expr {$access_right + 0.285}] $nmos_y
    rect metal2 [expr {$access_left - 0.385}] 0 [expr {$access_left - 0.185}] $::cell_height
    rect metal2 [expr {$access_right + 0.185}] 0 [expr {$access_right + 0.385}] $::cell_height
}

# logic rows: VSS rail at 0, nmos at 1.0, gate tracks, pmos at 3.0, VVDD rail at 4.0
set track1 1.55
set track2 1.9
set track3 2.25

proc row_rails {ptie_x ntie_x} {
    rail metal1 0 0.32
    rail metal1 4.0 0.32
    ptie $ptie_x 0
    ntie $ntie_x 4.0
    rect nwell 0 2.05 $::cell_width 4.45
}

proc pair {name x pw nw} {
    device pmos xp$name $x 3.0 $pw 0.13
    device nmos xn$name $x 1.0 $nw 0.13
    vwire poly $x 1.0 3.0 0.13
}

proc to_vss {x} {vwire metal1 $x 0 1.0}
proc to_vvdd {x} {vwire metal1 $x 3.0 4.0}
proc strap {x} {vwire metal1 $x 1.0 3.0 0.19}

proc gate_contact {gate x y} {
    hwire poly $gate $x $y 0.13
    polycontact $x $y
}

# bitline pull-downs, above the array
proc pulldowns {} {
    set y 1.75
    set gate_y 3.1
    device nmos xmn10 0.57 $y 1.5 0.13
    device nmos xmn11 1.85 $y 1.5 0.13
    device nmos xmn13 3.35 $y 1.5 0.13
    device nmos xmn12 4.63 $y 1.5 0.13

    rect metal2 0.215 0 0.415 $y
    rect metal2 4.785 0 4.985 $y
    via1 0.315 $y
    via1 4.885 $y
    hwire metal1 0.825 1.595 $y
    hwire metal1 3.605 4.375 $y
    hwire metal1 2.105 3.095 $y
    vwire metal1 2.6 0 $y

    foreach x {0.57 1.85 3.35 4.63} {
        vwire poly $x $y $gate_y 0.13
    }
    foreach x {0.57 4.63} {
        polycontact $x $gate_y
        stack $x $gate_y
    }
    hwire metal3 0.57 4.63 $gate_y 0.3
    via3 3.65 $gate_y
    gate_contact 1.85 1.26 $gate_y
    via1 1.26 $gate_y
    gate_contact 3.35 2.93 $gate_y
    via1 3.02 $gate_y
}

# data latch and its gate drive, pmos toward the row above
proc row_data {} {
    row_rails 2.0 3.4

    # data to data_n
    pair 8 1.53 0.6 0.3
    to_vss 1.785
    to_vvdd 1.785
    strap 1.26
    gate_contact 1.53 1.95 $::track3
    via1 1.8 $::track3
    via1 1.26 $::track1

    # data_n to data_p
    pair 10 2.75 0.8 0.4
    to_vss 2.495
    to_vvdd 2.495
    strap 3.02
    gate_contact 2.75 2.33 $::track1
    hwire metal1 1.26 2.33 $::track1
    via1 3.02 $::track1

    # input buffer, first stage
    pair 6 3.95 0.3 0.15
    to_vss 4.235
    to_vvdd 4.205
    strap 3.68
    gate_contact 3.95 4.37 $::track1
    square metal1 4.37 $::track1 0.155
    hwire metal1 3.68 4.77 $::track3
    via1 4.77 $::track3
}

proc row_latch {} {
    row_rails 2.0 3.4

    # transmission gate pmos and keeper nmos
    pair 5 0.75 0.3 0.15
    to_vss 0.465
    stack 0.495 3.0
    hwire metal1 1.005 1.695 3.0
    hwire metal1 1.035 1.665 1.0
    gate_contact 0.75 0.33 $::track2
    stack 0.33 $::track2

    # keeper, data on both drains
    pair 9 1.95 0.3 0.15
    vwire metal1 1.695 3.0 $::track3
    hwire metal1 1.695 2.235 $::track3
    vwire metal1 2.235 $::track3 1.0
    via1 1.8 $::track3
    hwire metal1 2.205 2.895 3.0
    hwire metal1 2.235 2.895 1.0
    gate_contact 1.95 1.53 $::track1
    hwire metal1 1.26 1.53 $::track1
    via1 1.26 $::track1

    # keeper pmos and transmission gate nmos
    pair 4 3.15 0.3 0.3
    to_vvdd 3.405
    hwire metal1 3.405 4.08 1.0
    gate_contact 3.15 2.73 $::track1
    via1 2.73 $::track1

    # input buffer, second stage
    pair 7 4.35 0.6 0.3
    to_vss 4.605
    to_vvdd 4.605
    strap 4.08
    stack 4.095 3.0
    hwire metal3 0.495 4.095 3.0 0.2
    gate_contact 4.35 4.77 $::track3
    via1 4.77 $::track3
}

proc row_enable {} {
    row_rails 2.0 3.4

    # open = nor(WLEN, WEN)
    pair 1 0.75 0.6 0.15
    to_vvdd 0.495
    to_vss 0.465
    gate_contact 0.75 1.17 $::track1
    stack 1.17 $::track1
    pair 2 1.95 0.6 0.15
    to_vss 2.235
    hwire metal1 1.005 1.695 3.0
    hwire metal1 1.035 1.665 1.0
    vwire metal1 1.665 1.0 $::track1
    hwire metal1 1.665 2.73 $::track1
    vwire metal1 2.205 $::track1 3.0
    gate_contact 1.95 1.53 $::track3
    stack 1.53 $::track3

    # open_n
    pair 3 3.15 0.3 0.15
    to_vss 2.865
    to_vvdd 2.895
    strap 3.42
    gate_contact 3.15 2.73 $::track1
    via1 2.73 $::track1
    via1 3.42 $::track2

    rail metal3 $::track1 0.3
    rail metal3 $::track3 0.3
    via3 3.65 $::track3
}

# precharge and equaliser, below the array
proc precharge {} {
    set vvdd_y 1.0
    set pull_y 1.9
    set gate_y 2.7
    set equal_y 3.6
    rect nwell 0 0.5 $::cell_width 4.3
    rail metal1 $vvdd_y 0.32
    ntie 3.4 $vvdd_y

    device pmos xmp1 0.57 $pull_y 0.6 0.13
    device pmos xmp2 4.63 $pull_y 0.6 0.13
    device pmos xmp3 2.6 $equal_y 0.6 0.13
    vwire metal1 0.825 $vvdd_y $pull_y
    vwire metal1 4.375 $vvdd_y $pull_y

    # bitlines
    rect metal2 0.215 0 0.415 $equal_y
    rect metal2 4.785 0 4.985 $equal_y
    via1 0.315 $pull_y
    via1 4.885 $pull_y
    hwire metal2 0.315 1.2 $equal_y 0.2
    hwire metal2 4.0 4.885 $equal_y 0.2
    via1 1.2 $equal_y
    via1 4.0 $equal_y
    hwire metal1 1.2 2.345 $equal_y
    hwire metal1 2.855 4.0 $equal_y

    # PRE_N on metal3
    foreach x {0.57 4.63} {
        vwire poly $x $pull_y $gate_y 0.13
    }
    vwire poly 2.6 $gate_y $equal_y 0.13
    hwire poly 0.57 4.63 $gate_y 0.13
    polycontact 1.6 $gate_y
    stack 1.6 $gate_y
    rail metal3 $gate_y 0.3
}

# sense amplifier below the precharge, each pair split in two fingers and stacked
# as A B B A between dummies, so that each pair shares one centroid
set sense_centre 2.9
set out_x 1.3
set outb_x 1.85

proc finger_stub {contact y net} {
    set x [expr {$net eq "out" ? $::out_x : $::outb_x}]
    hwire metal1 $x $contact $y
    via1 $x $y
}

# a dummy's source, drain and gate tied together
proc dummy {type name y w l offset gate_y gate_x} {
    device $type $name $::sense_centre $y $w $l
    set left [expr {$::sense_centre - $offset}]
    set right [expr {$::sense_centre + $offset}]
    hwire metal1 $left $right $y
    vwire poly $::sense_centre $y $gate_y $l
    gate_contact $::sense_centre $gate_x $gate_y
    vwire metal1 $gate_x $gate_y $y
    hwire metal1 $gate_x $left $y
}

proc senseamp {} {
    set c $::sense_centre

    # bitlines to the right of the stacks
    rect metal2 0.215 3.6 0.415 4.2
    via2 0.315 4.2
    hwire metal3 0.315 3.9 4.2 0.2
    via2 3.9 4.2
    rect metal2 4.785 3.6 4.985 4.6
    hwire metal2 4.45 4.885 4.6 0.2

    # SAE on metal3, down to the tail on metal4
    rail metal3 4.9 0.3
    polycontact $c 4.9
    stack $c 4.9
    via3 3.6 4.9

    # isolation pair, one gate line
    rect nwell 0 4.3 $::cell_width 19.2
    vwire poly $c 4.9 9.1 0.13
    set pass_offset 0.255
    set contact [expr {$c - $pass_offset}]
    set right [expr {$c + $pass_offset}]
    foreach {name y net} {mp1a 6.3 out mp2a 7.0 outb mp2b 7.7 outb mp1b 8.4 out} {
        device pmos x$name $c $y 0.3 0.13
        finger_stub $contact $y $net
        if {$net eq "out"} {
            hwire metal1 $right 3.9 $y
            via1 3.9 $y
        } else {
            hwire metal1 $right 4.45 $y
            via1 4.45 $y
        }
    }
    # dummies on SAE, so that the gate line runs straight through
    foreach {name y} {mpd1 5.6 mpd2 9.1} {
        device pmos x$name $c $y 0.3 0.13
        hwire metal1 $contact $right $y
    }
    rect metal1 [expr {$c - 0.155}] 4.9 [expr {$right + 0.08}] 5.6
    hwire metal1 $right 3.6 9.1
    supply_stack 3.6 9.1
    vwire metal2 3.9 4.2 8.4 0.2
    vwire metal2 4.45 4.6 7.7 0.2

    # pmos latch
    set offset 0.29
    set contact [expr {$c - $offset}]
    set right [expr {$c + $offset}]
    foreach {name y net} {mp3a 12.05 out mp4a 13.6 outb mp4b 15.15 outb mp3b 16.7 out} {
        device pmos x$name $c $y 0.75 0.2
        finger_stub $contact $y $net
    }
    foreach {gate_y pair net} {11.275 12.05 outb 14.375 13.6 out 17.475 16.7 outb} {
        vwire poly $c $pair $gate_y 0.2
        gate_contact $c 2.1 $gate_y
        finger_stub 2.1 $gate_y $net
    }
    vwire poly $c 13.6 15.15 0.2
    dummy pmos xmpd3 10.3 0.75 0.2 $offset 9.75 2.1
    dummy pmos xmpd4 18.45 0.75 0.2 $offset 19.0 2.1
    vwire metal1 $right 10.3 18.45 0.19
    supply_stack 2.6 10.3
    supply_stack 2.6 18.45
    ntie 0.7 18.45
    hwire metal1 0.7 2.1 18.45

    # nmos latch
    set offset 0.37
    set contact [expr {$c - $offset}]
    set right [expr {$c + $offset}]
    foreach {name y net} {mn1a 23.0 out mn2a 25.0 outb mn2b 27.0 outb mn1b 29.0 out} {
        device nmos x$name $c $y 1.2 0.36
        finger_stub $contact $y $net
    }
    foreach {gate_y pair net} {22.0 23.0 outb 26.0 25.0 out 30.0 29.0 outb} {
        vwire poly $c $pair $gate_y 0.36
        gate_contact $c 2.0 $gate_y
        finger_stub 2.0 $gate_y $net
    }
    vwire poly $c 25.0 27.0 0.36
    foreach {name y gate_y} {mnd1 20.7 19.6 mnd2 31.3 32.4} {
        device nmos x$name $c $y 1.2 0.36
        hwire metal1 $contact $right $y
        vwire poly $c $y $gate_y 0.36
        polycontact $c $gate_y
        hwire metal1 $c $right $gate_y
        vwire metal1 $right $y $gate_y 0.19
    }
    vwire metal1 $right 19.6 34.0 0.19

    # tail
    device nmos xmn0 $c 34.0 2.0 0.13
    vwire poly $c 34.0 35.5 0.13
    gate_contact $c 3.3 35.5
    hwire metal1 3.3 3.6 35.5
    supply_stack 3.6 35.5
    vwire metal1 [expr {$c - 0.255}] 34.0 36.3
    rail metal1 36.3 0.32
    ptie 1.5 36.3
    supply_stack 4.3 36.3

    vwire metal2 $::out_x 6.3 29.0 0.2
    vwire metal2 $::outb_x 7.0 30.0 0.2
}

proc global_track {base sign track} {
    return [expr {$base + $sign * $track}]
}

# array
for {set i 0} {$i < 16} {incr i} {
    if {$i % 2 == 0} {
        bitcell $i 0 [expr {$i * $cell_height}] 1
    } else {
        bitcell $i 0 [expr {($i + 1) * $cell_height}] -1
    }
}

# write driver above the array
set top_base [expr {16 * $cell_height}]
set frame [list 0 $top_base 1]
pulldowns
set data_y [expr {$top_base + 3.7}]
set frame [list 0 $data_y 1]
row_data
set latch_y [expr {$data_y + 8.0}]
set frame [list 0 $latch_y -1]
row_latch
set frame [list 0 $latch_y 1]
row_enable

# write driver nets between its rows
set frame {0 0 1}
set gate_y [expr {$top_base + 3.1}]
vwire metal2 1.26 $gate_y [global_track $latch_y -1 $track1] 0.2
vwire metal2 3.02 $gate_y [global_track $data_y 1 $track1] 0.2
vwire metal2 1.8 [global_track $data_y 1 $track3] [global_track $latch_y -1 $track3] 0.2
vwire metal2 4.77 [global_track $data_y 1 $track3] [global_track $latch_y -1 $track3] 0.2
vwire metal2 2.73 [global_track $latch_y 1 $track1] [global_track $latch_y -1 $track1] 0.2
vwire metal2 3.42 [global_track $latch_y 1 $track2] [global_track $latch_y -1 $track2] 0.2
via2 3.42 [global_track $latch_y -1 $track2]
hwire metal3 0.33 3.42 [global_track $latch_y -1 $track2] 0.2
vwire metal4 3.65 $gate_y [global_track $latch_y 1 $track3] 0.2

# precharge and sense amplifier below the array
set frame {0 0 -1}
precharge
senseamp
supply_stack 2.6 1.0
vwire metal4 4.3 0 36.3 0.3
supply_stack 4.3 0
vwire metal4 3.6 4.9 35.5 0.2

# supply straps on metal4
set frame {0 0 1}
set top_y [expr {$latch_y + 4.0}]
vwire metal4 2.6 -18.45 $top_y 0.3
foreach y [list [expr {$data_y + 4.0}] $top_y] {
    supply_stack 2.6 $y
}
vwire metal4 4.2 $top_base $latch_y 0.3
foreach y [list $top_base $data_y $latch_y] {
    supply_stack 4.2 $y
}

# ports
for {set i 0} {$i < 16} {incr i} {
    pin WL$i metal3 0.1 [expr {($i % 2 == 0) ? ($i * $cell_height + 0.6) : (($i + 1) * $cell_height - 0.6)}]
}
net_label bl metal2 0.315 [expr {16 * $cell_height - 0.2}]
net_label blb metal2 4.885 [expr {16 * $cell_height - 0.2}]
pin VSS metal1 0.1 0
pin VDDA metal1 0.1 $cell_height
pin VVDD metal1 0.1 [expr {$data_y + 4.0}]
pin D metal1 4.37 [global_track $data_y 1 $track1]
pin PRE_N metal3 0.1 -2.7
pin SAE metal3 0.1 -4.9
pin OUT metal2 $out_x -28.5
pin OUTB metal2 $outb_x -29.5
pin WLEN metal3 0.1 [global_track $latch_y 1 $track1]
pin WEN metal3 0.1 [global_track $latch_y 1 $track3]

writeall force
quit -noprompt
