# ----------------------------------------------------------------------------
# core.tcl   drawn core and bias cells
# ----------------------------------------------------------------------------

# compensation, resized with the OTA
set miller_wl 19.3
set zero_l    35

# A two-leg snake extracts 4 um shorter than its legs together, so each
# leg of a 300 um CMFB segment is drawn 152 um long.
set unit_wl   22.2
set chain_l   152.0
set out_dir   build/layout

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire along x or y, centred on its end points
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {grid $v}] x1 y1 x2 y2
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Cut with its landing metals, which overlap it enough in every direction
# that the directional enclosure rules hold either way.
array set via_rule {
    via1 {0.26 m1 0.06 m2 0.06}
    via2 {0.28 m2 0.06 m3 0.06}
    via3 {0.32 m3 0.04 m4 0.04}
}

# The centre is snapped first: a cut box whose edges round apart to less
# than the cut width gets no cut in the GDS, though Magic shows the via.
proc via {cut x y} {
    global via_rule
    lassign $via_rule($cut) size lower lower_pad upper upper_pad
    set x [grid $x]
    set y [grid $y]
    set h [expr {$size / 2.0}]
    set hl [expr {$h + $lower_pad}]
    set hu [expr {$h + $upper_pad}]
    rect $lower [expr {$x - $hl}] [expr {$y - $hl}] [expr {$x + $hl}] [expr {$y + $hl}]
    rect $upper [expr {$x - $hu}] [expr {$y - $hu}] [expr {$x + $hu}] [expr {$y + $hu}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal1 pin to a metal3 line: via1 at y1, metal2 up or down to y2, via2
# there. The two cuts never stack.
proc drop {x y1 y2} {
    via via1 $x $y1
    wire m2 $x $y1 $x $y2
    via via2 $x $y2
}

# Metal3 between two metal2 points straight above each other
proc riser {x y1 y2} {
    via via2 $x $y1
    wire m3 $x $y1 $x $y2
    via via2 $x $y2
}

proc pin {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Kit device from Magic's generator. Returns the cell and its fixed box
# (guard ring centre lines, or the bottom plate of a MIM) about its origin.
proc generate {device args} {
    global generated drawing
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        units internal
        set cell [magic::gencell_makecell sky130::$device {*}$args]
        load $cell
        units microns
        set generated($key) [list $cell {*}[property FIXED_BBOX]]
        load $drawing
    }
    return $generated($key)
}

proc put {cell x y {turn 0}} {
    getcell $cell $turn child 0 0 parent [grid $x] [grid $y]
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# One row of gate contacts, on top or (flip) at the bottom, and a guard
# ring contacted on the opposite side, where the supply line runs. Pins:
# contact k from the west (even k drain, odd k source) and the gate bar.

proc gate_side {flip} {
    if {$flip} {
        return {topc 0 botc 1 viagt 100}
    }
    return {topc 1 botc 0 viagb 100}
}

proc mos {name device x line side w l nf {flip 0}} {
    global dev
    set pfet [string match *pfet* $device]
    lassign [generate $device w $w l $l nf $nf {*}[gate_side $flip]] cell x1 y1 x2 y2
    set yc [expr {$side eq "bottom" ? $line - $y1 : $line - $y2}]
    put $cell $x $yc

    # the generator centres gate and contacts together, so the gate sits
    # off the ring centre by half the gate contact overhang
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set space [expr {$pfet ? 0.32 : 0.275}]
    set sign [expr {$flip ? -1 : 1}]
    set yg [expr {$yc - $sign * $shift}]
    set pitch [expr {$l + 0.29}]
    set dev($name) [dict create x $x yg $yg w $w l $l nf $nf pitch $pitch \
        gate [expr {$yg + $sign * ($w / 2.0 + $space)}] \
        rail [expr {$flip ? $yc + $y2 : $yc + $y1}] \
        ring [list [expr {$x + $x1}] [expr {$yc + $y1}] [expr {$x + $x2}] [expr {$yc + $y2}]]]

    # join the gate contacts of all fingers
    if {$nf > 1} {
        set gy [dict get $dev($name) gate]
        set half [expr {($nf * $pitch - 0.29) / 2.0 - 0.02}]
        rect m1 [expr {$x - $half}] [expr {$gy - 0.115}] [expr {$x + $half}] [expr {$gy + 0.115}]
    }
}

proc contact {name k} {
    global dev
    dict with dev($name) {
        return [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
}

proc finger {name i} {
    global dev
    dict with dev($name) {
        return [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
}

proc gate_y {name} {
    global dev
    return [dict get $dev($name) gate]
}

proc kind_contacts {name kind} {
    global dev
    set nf [dict get $dev($name) nf]
    set first [expr {$kind eq "d" ? 0 : 1}]
    if {[dict exists $dev($name) swapped]} {
        set first [expr {1 - $first}]
    }
    set found {}
    for {set k $first} {$k <= $nf} {incr k 2} {
        lappend found [contact $name $k]
    }
    return $found
}

# Single finger drained from its east contact, so that it mirrors one
# drained from the west
proc swap_ends {name} {
    global dev
    dict set dev($name) swapped 1
}

# Sources on the supply: metal1 from each source contact to the ring
proc to_rail {name} {
    global dev
    dict with dev($name) {
        set edge [expr {$rail > $yg ? $yg + $w / 2.0 : $yg - $w / 2.0}]
    }
    foreach sx [kind_contacts $name s] {
        rect m1 [expr {$sx - 0.115}] $edge [expr {$sx + 0.115}] [dict get $dev($name) rail]
    }
}

# Drains or sources joined by a metal2 strap at y, from x1 to x2 at least
proc strap {name kind y {reach {}}} {
    set xs [kind_contacts $name $kind]
    foreach sx $xs { via via1 $sx $y }
    set xs [concat $xs $reach]
    wire m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Gate tied to the drain strap at y (a diode)
proc diode {name y} {
    global dev
    set gy [gate_y $name]
    if {[dict get $dev($name) nf] == 1} {
        set dx [contact $name 0]
        set gx [finger $name 0]
        set l [dict get $dev($name) l]
        set east [expr {$gx - $l / 2.0 + 0.3}]
        rect m1 [expr {$dx - 0.115}] [expr {min($y, $gy)}] $east [expr {max($y, $gy)}]
        rect m1 [expr {$dx - 0.115}] [expr {$gy - 0.115}] $east [expr {$gy + 0.115}]
    } else {
        set gx [finger $name 0]
        via via1 $gx $gy
        wire m2 $gx $gy $gx $y
    }
}

# Gate to a metal2 track straight above or below
proc gate_to {name i track} {
    set gx [finger $name $i]
    via via1 $gx [gate_y $name]
    wire m2 $gx [gate_y $name] $gx $track
}

# Dummy: every terminal on the ring
proc dummy {name} {
    global dev
    dict with dev($name) {
        rect m1 [expr {$x - $pitch / 2.0 - 0.115}] $rail [expr {$x + $pitch / 2.0 + 0.115}] [expr {$gate + 0.115}]
    }
}

# Devices side by side, centred on x = 0, their rings 0.5 um apart and
# aligned on one line (bottom or top)
proc row {line side specs} {
    set gap 0.5
    set placed {}
    set total [expr {-$gap}]
    foreach {name device w l nf flip} $specs {
        lassign [generate sky130_fd_pr__$device w $w l $l nf $nf {*}[gate_side $flip]] cell x1 y1 x2 y2
        lappend placed [list $name $device $w $l $nf $flip $x1 $x2]
        set total [expr {$total + $x2 - $x1 + $gap}]
    }
    set x [expr {-$total / 2.0}]
    foreach one $placed {
        lassign $one name device w l nf flip x1 x2
        mos $name sky130_fd_pr__$device [expr {$x - $x1}] $line $side $w $l $nf $flip
        set x [expr {$x - $x1 + $x2 + $gap}]
    }
}

# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
# Metal3 and the capm plate as the generator draws them, the bottom plate
# contacted by a column of vias under a metal4 strip on the east, and the
# top plate by one short row of MIM contacts along its north edge. Metal4
# covers that row only: Magic's extraction takes metal4 over a whole plate
# as coupling to the metal3 under it, though the capm plate shields the two.

set mim_contacts 5

# Cell with the capacitor centred at (-0.73, 0), as the generator's is, and
# its contact row centred offset from the capacitor centre along x
proc mim_cell {wl offset} {
    global mim_cells mim_contacts drawing
    set key [list $wl $offset]
    if {![info exists mim_cells($key)]} {
        set name [string map {. p - m} "mim_${wl}_${offset}"]
        cellname create $name
        load $name
        units microns
        set h [expr {$wl / 2.0}]
        set cx -0.73

        # plates
        rect m3 [expr {-$h - 0.93}] [expr {-$h - 0.2}] [expr {$h + 0.93}] [expr {$h + 0.2}]
        rect mimcap [expr {$cx - $h}] -$h [expr {$cx + $h}] $h

        # bottom plate strip
        rect m4 [expr {$h + 0.43}] [expr {-$h - 0.14}] [expr {$h + 0.91}] [expr {$h + 0.14}]
        rect via3 [expr {$h + 0.51}] [expr {-$h - 0.06}] [expr {$h + 0.83}] [expr {$h + 0.06}]

        # top plate contact row
        set rx [expr {$cx + $offset}]
        set reach [expr {($mim_contacts * 0.4 - 0.08) / 2.0}]
        set edge [expr {$h - 0.2}]
        rect m4 [expr {$rx - $reach - 0.005}] [expr {$edge - 0.325}] [expr {$rx + $reach + 0.005}] [expr {$edge + 0.005}]
        rect mimcc [expr {$rx - $reach}] [expr {$edge - 0.32}] [expr {$rx + $reach}] $edge

        set mim_cells($key) $name
        load $drawing
        units microns
    }
    return $mim_cells($key)
}

# Placed by the centre of its capacitor, the strip on the east, or on the
# west when mirrored (side -1), and the contact row on the north edge, or
# on the south edge when turned over (edge -1). Returns the centre, the x
# of the strip and the y of the contact row.
proc mim {x y wl {side 1} {edge 1} {offset 0}} {
    set cell [mim_cell $wl $offset]
    set turn [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} "$side,$edge"]
    put $cell [expr {$x + $side * 0.73}] $y $turn
    return [list $x $y [expr {$x + $side * ($wl / 2.0 + 1.4)}] [expr {$y + $edge * ($wl / 2.0 - 0.36)}]]
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# 6 x 4 units, the 4 x 2 centre between two channels:
#   row 2: Coff+ C1+  C2-  Cint-
#   row 1: Cint+ C2+  C1-  Coff-
# Upper row units leave through the upper channel, lower row units through
# the lower one, and the two channels mirror about the array axis, so x1p
# and x2p (and x1n and x2n) see the same wiring. Every track in a channel
# runs between two grounded tracks, which keep a capacitor's two plates
# from coupling along the channel and the reference plates off the summing
# node and OTA input tracks.

set pitch_x    26.0
# Metal3 keeps 1.2 um from a MIM bottom plate (capm.2b_a), which sets the
# gap between the centre rows and the margins of the channels.
set row_y      {-48.1 -12.75 12.75 48.1}
set track_y    {26.9 29.7 32.5 35.3}
set shield_y   {25.5 28.3 31.1 33.9}
set top_offset -4.0
set port_x     78.0

# side lines beyond the array, from the inside out
array set side_x {
    sum     80.0
    shield  81.5
    input   83.0
    vcm     84.5
}

# top and bottom plate nets of the centre, by row and column
set centre(2) {{ginp sump} {x1p vcm} {x2n y2n} {sumn zn}}
set centre(1) {{sump zp} {x2p y2p} {x1n vcm} {ginn sumn}}

proc column_x {c} {
    global pitch_x
    return [expr {($c - 2.5) * $pitch_x}]
}

# Ports stop at the array side; nets that go on reach a side line.
proc track_end {net} {
    global port_x side_x
    switch $net {
        sump - sumn { return $side_x(sum) }
        ginp - ginn { return $side_x(input) }
        vcm         { return $side_x(vcm) }
        default     { return $port_x }
    }
}

# Returns the points where side lines leave the channels, by net.
proc draw_array {ya} {
    global unit_wl row_y track_y shield_y pitch_x port_x side_x centre top_offset
    set wl $unit_wl
    set half [expr {$wl / 2.0}]

    # contact rows face the channels, so the lower half is turned over
    for {set r 0} {$r < 4} {incr r} {
        set edge [expr {$r < 2 ? -1 : 1}]
        for {set c 0} {$c < 6} {incr c} {
            set unit($r,$c) [mim [column_x $c] [expr {$ya + [lindex $row_y $r]}] $wl 1 $edge $top_offset]
        }
    }

    # centre units into the channels
    # The outer unit of each half takes the tracks nearer the centre rows,
    # and of a unit's two plates the one whose track runs past the other's
    # drop goes farther out. No drop then crosses a track.
    foreach r {2 1} dir {1 -1} {
        foreach c {1 2 3 4} {
            lassign $unit($r,$c) x y strip row
            lassign [lindex $centre($r) [expr {$c - 1}]] top bottom
            set top_x [expr {$x + $top_offset}]
            if {$c < 3} {
                set side -1
                set slots [list $top_x $top [expr {2 * $c - 2}] $strip $bottom [expr {2 * $c - 1}]]
            } else {
                set side 1
                set slots [list $strip $bottom [expr {8 - 2 * $c}] $top_x $top [expr {9 - 2 * $c}]]
            }
            foreach {sx net slot} $slots {
                set ty [expr {$ya + $dir * [lindex $track_y $slot]}]
                set y0 [expr {$sx == $strip ? $y + $dir * $half : $row}]
                set end [expr {$side * [track_end $net]}]
                wire m4 $sx $y0 $sx $ty 0.4
                via via3 $sx $ty
                wire m3 $sx $ty $end $ty 0.4
                if {[track_end $net] == $port_x} {
                    pin $net m3 [expr {$end - $side}] $ty
                } else {
                    via via3 $end $ty
                    lappend ends($net) [list $end $ty]
                }
            }
        }
    }

    # channel shields, tied to the dummy frame and to a grounded side line
    # between the summing node and OTA input lines
    set shield_x $side_x(shield)
    set reach [lindex $shield_y end]
    foreach dir {1 -1} {
        foreach level $shield_y {
            set y [expr {$ya + $dir * $level}]
            wire m3 -$shield_x $y $shield_x $y 0.4
            foreach x [list [column_x 0] [column_x 5] -$shield_x $shield_x] { via via3 $x $y }
        }
    }
    foreach x [list -$shield_x $shield_x] {
        wire m4 $x [expr {$ya - $reach}] $x [expr {$ya + $reach}] 0.6
    }

    # metal4 between each bottom plate strip and the unit east of it in the
    # centre, from the innermost shield of one channel to the other's
    set inner [lindex $shield_y 0]
    set tied [list [column_x 0] [column_x 5]]
    foreach c {1 2 3} {
        set x [expr {([column_x $c] + [column_x [expr {$c + 1}]] + 1.835) / 2.0}]
        wire m4 $x [expr {$ya - $inner}] $x [expr {$ya + $inner}] 0.6
        via via3 $x [expr {$ya - $inner}]
        via via3 $x [expr {$ya + $inner}]
        lappend tied $x
    }

    # The bottom plates of the two centre rows face each other across the
    # axis, and in the outer columns they are Cint's bottom plate and the
    # summing node, so a grounded metal3 line runs between them.
    wire m3 [column_x 0] $ya [column_x 5] $ya 0.4
    foreach x $tied { via via3 $x $ya }

    # column gap shields
    # Without a grounded line in each gap, C2's bottom plate couples 0.7 fF
    # to the Cint bottom plate beside it, and a subtracting step moves the
    # output 0.14% more than an adding one. Each line keeps 0.4 um from the
    # plate on its west (met3.3d) and 1.34 um from the capm on its east.
    for {set c 0} {$c < 5} {incr c} {
        set plate_east [expr {[column_x $c] + $half + 1.66}]
        set mim_west [expr {[column_x [expr {$c + 1}]] - $half}]
        set x [expr {($plate_east + $mim_west - 0.94) / 2.0}]
        wire m3 $x [expr {$ya - $inner}] $x [expr {$ya + $inner}] 0.3
    }

    # dummies: contact rows and strips tied by a metal4 frame
    set west [expr {[lindex $unit(0,0) 0] - $half + 0.4}]
    set east [lindex $unit(0,5) 2]
    foreach r {0 3} {
        set y [lindex $unit($r,0) 3]
        wire m4 $west $y $east $y 1.0
    }
    foreach c {0 5} {
        set x [lindex $unit(0,$c) 0]
        wire m4 $x [lindex $unit(0,$c) 3] $x [lindex $unit(3,$c) 3] 1.0
        foreach r {1 2} {
            lassign $unit($r,$c) x y strip row
            wire m4 [expr {$x + $top_offset}] $row $strip $row 1.0
        }
    }
    return [array get ends]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: N1 tails and sinks, N2 input pair and CMFB pairs,
# N3 cascodes and their bias, P1 loads and output devices (gates down).
# Metal2 runs along x in the channels between rows, metal3 along y.
# Device mN is the OTA's XMN, mNcm the CMFB's; a1, a2 are XM1 and b1, b2
# XM2 of the OTA.

set array_y   106.3
set n1_line   0.0
set n2_line   9.5
set n3_line   21.0
set p1_line   41.2

# metal2 tracks in the channels, by net
array set track {
    sb     -1.0   rb     -1.8   zero   -4.0
    nbias   4.8
    inn    16.5   inp    17.3   vcm    18.1   out2   18.9   ref    19.7
    low    27.0   x1     27.8   vcmfb  28.6
    vcm4   44.0   ginp   45.0
}

# metal2 straps across the devices, by net
array set strap_y {
    tail   10.775   x0p   11.975   x0n   13.175
    rb     10.6     sb    11.8     drain 13.0
    stack  21.7     casc  22.275   x1    24.675
    load   34.0     out   37.0
}

# metal3 columns, west half (the east half mirrors them)
array set column {
    inn     0.0   tail    0.6   x0      1.5   x1      2.75
    inp    -4.4   vcas   -3.6   ref    10.0   vcm   -13.6
    vcmfb  17.2   out    22.0   load   20.0   outd   26.0
    zero   38.5   ground 44.0
}

# Miller capacitors: top plate edge and inner plate edge; CMFB chains
set miller_top   42.5
set miller_inner 52.0
set chain_x      86.0

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

drc off
snap internal
set drawing core
cellname create core
load core
units microns

# ---- N1: tails and output sinks
# name, device, finger width, length, fingers, gate at the bottom
row $n1_line bottom {
    m8cm  nfet_01v8  0.7  4  1  0
    m7cm  nfet_01v8  0.7  4  1  0
    m16   nfet_01v8  5.6  2  1  0
    tail  nfet_01v8  0.7  4  7  0
    m15   nfet_01v8  5.6  2  1  0
    m5cm  nfet_01v8  0.7  4  1  0
    m6cm  nfet_01v8  0.7  4  1  0
}
swap_ends m15
foreach name {m8cm m7cm m16 tail m15 m5cm m6cm} { to_rail $name }

# ---- N2: input pair ABBA with end dummies, CMFB pairs beside it
row $n2_line bottom {
    m3cm  nfet_01v8_lvt  5  1  4  0
    m4cm  nfet_01v8_lvt  5  1  4  0
    dl    nfet_01v8      4  1  1  0
    a1    nfet_01v8      4  1  1  0
    b1    nfet_01v8      4  1  1  0
    b2    nfet_01v8      4  1  1  0
    a2    nfet_01v8      4  1  1  0
    dr    nfet_01v8      4  1  1  0
    m2cm  nfet_01v8_lvt  5  1  4  0
    m1cm  nfet_01v8_lvt  5  1  4  0
}
dummy dl
dummy dr

# ---- N3: cascodes and their bias stack
row $n3_line bottom {
    m7    nfet_01v8  2  2  1  0
    m5    nfet_01v8  4  1  2  0
    m4    nfet_01v8  4  1  2  0
    m8    nfet_01v8  2  2  1  0
}
to_rail m8

# ---- P1: loads, diodes and output devices, gates down
row $p1_line top {
    m14    pfet_01v8_lvt  10    2  2  1
    m12    pfet_01v8_lvt  8.4   2  4  1
    m10cm  pfet_01v8_lvt  10    2  2  1
    m6     pfet_01v8      0.42  8  1  0
    m9cm   pfet_01v8_lvt  10    2  2  1
    m11    pfet_01v8_lvt  8.4   2  4  1
    m13    pfet_01v8_lvt  10    2  2  1
}
foreach name {m14 m12 m10cm m6 m9cm m11 m13} { to_rail $name }

# m6 hangs from the rail with its ring contacted underneath; tie the ring
# up to the rail beside the source, clear of the gate contact
set ring_east [lindex [dict get $dev(m6) ring] 2]
rect m1 [contact m6 1] [dict get $dev(m6) rail] [expr {$ring_east - 0.1}] $p1_line

# ---- compensation and CMFB degeneration, both sides
set chain_y [expr {$n1_line + 1.645}]
# west half: x1p, zp, outn; east half: x1n, zn, outp
foreach side {-1 1} {
    # Miller capacitor, bottom plate strip towards the OTA, grown outwards
    # and down
    set half [expr {$miller_wl / 2.0}]
    set cy [expr {$miller_top + 0.195 - $half}]
    set cx [expr {$side * ($miller_inner + $half + 1.66)}]
    set miller($side) [mim $cx $cy $miller_wl [expr {-$side}] -1]

    # zero resistor, upright, its head on the x1 track where it is long
    # enough and its foot clear of the ground rail in any case
    lassign [generate sky130_fd_pr__res_high_po_0p35 l $zero_l viagl 100 viagr 100] cell
    set rx [expr {$side * $column(zero)}]
    set foot [expr {$track(x1) - $zero_l - 2.0}]
    if {$foot > $track(rb) - 0.5} {
        set foot $track(zero)
    }
    set head [expr {$foot + $zero_l + 2.0}]
    put $cell $rx [expr {$foot + $zero_l / 2.0 + 1.0}]
    set zero_foot($side) $foot
    if {$head < $track(x1) - 0.01} {
        drop $rx $head [expr {$head - 0.55}]
        wire m3 $rx [expr {$head - 0.55}] $rx $track(x1) 0.4
        via via2 $rx $track(x1)
    } else {
        via via1 $rx $track(x1)
    }

    # six snake segments of the CMFB degeneration, chained at their feet
    lassign [generate sky130_fd_pr__res_high_po_0p35 l $chain_l nx 2 snake 1 viagb 100] cell x1 y1 x2 y2
    set pitch [expr {$x2 - $x1 + 0.5}]
    for {set i 0} {$i < 6} {incr i} {
        set rx [expr {$side * ($chain_x + $x2 + $i * $pitch)}]
        put $cell $rx [expr {$n1_line - $y1}]
        # the generator puts no metal on a snake's end contacts
        foreach leg {-0.415 0.415} {
            set lx [expr {$rx + $leg}]
            rect viali [expr {$lx - 0.085}] [expr {$n1_line + 0.665}] [expr {$lx + 0.085}] [expr {$n1_line + 2.625}]
            rect m1 [expr {$lx - 0.115}] [expr {$n1_line + 0.605}] [expr {$lx + 0.115}] [expr {$n1_line + 2.685}]
        }
        if {$i > 0} {
            wire m1 [expr {$rx - $side * 0.415}] $chain_y [expr {$last + $side * 0.415}] $chain_y 0.23
        }
        set last $rx
        lappend chain($side) $rx
    }
}

# ---- supplies
wire m1 -102.5 $n1_line 102.5 $n1_line
foreach y [list $n2_line $n3_line] {
    wire m1 -34.5 $y 34.5 $y
}
foreach x {-34.5 34.5} {
    wire m1 $x $n1_line $x $n3_line
}
set p1_west [lindex [dict get $dev(m14) ring] 0]
wire m1 $p1_west $p1_line [expr {-$p1_west}] $p1_line
pin avss m1 -34.5 [expr {$n1_line + 5.0}]
pin avdd m1 [expr {$p1_west + 1.0}] $p1_line

# ---- N1
strap tail d [dict get $dev(tail) yg] $column(tail)
gate_to tail 2 $track(nbias)
gate_to tail 4 $track(nbias)
foreach name {m8cm m7cm m5cm m6cm} { gate_to $name 0 $track(nbias) }
gate_to m16 0 $track(nbias)
gate_to m15 0 $track(nbias)
wire m2 [finger m8cm 0] $track(nbias) [finger m6cm 0] $track(nbias)
pin nbias m2 -10.0 $track(nbias)

# tail node up to the pair
riser $column(tail) [dict get $dev(tail) yg] $strap_y(tail)

# output sinks
foreach name {m16 m15} side {-1 1} net {outn outp} {
    set y [dict get $dev($name) yg]
    set x [expr {$side * $column(out)}]
    strap $name d $y $x
    riser $x $y $track(low)
    pin $net m3 $x 7.0
}

# ---- N2
foreach name {a1 b1 b2 a2} { via via1 [contact $name 1] $strap_y(tail) }
wire m2 [contact a1 1] $strap_y(tail) [contact a2 1] $strap_y(tail)
foreach name {b1 b2} { via via1 [contact $name 0] $strap_y(x0p) }
wire m2 [contact b1 0] $strap_y(x0p) [contact b2 0] $strap_y(x0p)
foreach name {a1 a2} { via via1 [contact $name 0] $strap_y(x0n) }
wire m2 [contact a1 0] $strap_y(x0n) [contact a2 0] $strap_y(x0n)
foreach name {b1 b2} { gate_to $name 0 $track(inn) }
foreach name {a1 a2} { gate_to $name 0 $track(inp) }
wire m2 [finger b1 0] $track(inn) [finger b2 0] $track(inn)
wire m2 $column(inp) $track(inp) [finger a2 0] $track(inp)

# differential pair drains up to the cascode sources
foreach side {-1 1} y [list $strap_y(x0p) $strap_y(x0n)] casc {m5 m4} {
    set x [expr {$side * $column(x0)}]
    riser $x $y $strap_y(casc)
    via via1 [contact $casc 1] $strap_y(casc)
    wire m2 $x $strap_y(casc) [contact $casc 1] $strap_y(casc)
}

# CMFB pairs: sources to the tails and degeneration, drains to the loads
foreach {pair tail level} {m3cm m7cm sb  m4cm m8cm rb  m1cm m5cm sb  m2cm m6cm rb} {
    set x [contact $tail 0]
    set y $strap_y($level)
    set cy $track($level)
    set yg [dict get $dev($tail) yg]
    strap $pair s $y $x
    drop $x $yg [expr {$yg + 0.55}]
    riser $x $cy $y
}
foreach pair {m3cm m4cm m2cm m1cm} { strap $pair d $strap_y(drain) }
gate_to m3cm 0 $track(out2)
gate_to m1cm 3 $track(out2)
gate_to m4cm 1 $track(vcm)
gate_to m2cm 2 $track(vcm)
wire m2 [finger m3cm 0] $track(out2) [expr {-$column(out)}] $track(out2)
wire m2 [finger m1cm 3] $track(out2) $column(out) $track(out2)
foreach x [list [expr {-$column(out)}] $column(out)] { via via2 $x $track(out2) }
wire m2 $column(vcm) $track(vcm) [finger m2cm 2] $track(vcm)

# ---- N3
foreach name {m5 m4} side {-1 1} {
    set x [expr {$side * $column(x1)}]
    strap $name d $strap_y(x1) $x
    riser $x $strap_y(x1) $track(x1)
}
gate_to m5 1 $track(low)
gate_to m4 0 $track(low)
gate_to m7 0 $track(low)
diode m7 [dict get $dev(m7) yg]
via via1 [contact m7 1] $strap_y(stack)
via via1 [contact m8 0] $strap_y(stack)
wire m2 [contact m7 1] $strap_y(stack) [contact m8 0] $strap_y(stack)
diode m8 $strap_y(stack)
wire m2 [finger m7 0] $track(low) [finger m4 0] $track(low)

# ---- P1
foreach name {m14 m13 m12 m11} side {-1 1 -1 1} level {out out load load} dest {low low x1 x1} {
    set x [expr {$side * $column([expr {$level eq "out" ? "outd" : "load"}])}]
    strap $name d $strap_y($level) $x
    riser $x $strap_y($level) $track($dest)
}
gate_to m14 1 $track(x1)
gate_to m13 0 $track(x1)
gate_to m12 3 $track(vcmfb)
gate_to m11 0 $track(vcmfb)
strap m10cm d $strap_y(out)
strap m9cm d $strap_y(out)
diode m10cm $strap_y(out)
gate_to m9cm 1 $track(vcmfb)
wire m2 [finger m9cm 1] [gate_y m9cm] [finger m9cm 1] $strap_y(out)
wire m2 -$column(vcmfb) $track(vcmfb) $column(vcmfb) $track(vcmfb)

# x1 tracks: cascode drain, load drain, output gate, zero resistor
foreach side {-1 1} {
    wire m2 [expr {$side * $column(x1)}] $track(x1) [expr {$side * $column(zero)}] $track(x1)
}

# vcmfb down to the CMFB pair drains
foreach side {-1 1} {
    riser [expr {$side * $column(vcmfb)}] $track(vcmfb) $strap_y(drain)
}

# ref: diode of the CMFB loads to the reference pair drains
foreach side {-1 1} {
    set x [expr {$side * $column(ref)}]
    riser $x $strap_y(drain) $track(ref)
    if {$side < 0} {
        riser $x $track(ref) $strap_y(out)
    }
}
wire m2 [expr {-$column(ref)}] $track(ref) $column(ref) $track(ref)

# vcas: bias branch to the cascode gates
via via1 [contact m6 0] [dict get $dev(m6) yg]
wire m2 [contact m6 0] [dict get $dev(m6) yg] $column(vcas) [dict get $dev(m6) yg]
riser $column(vcas) [dict get $dev(m6) yg] $track(low)

# pbias
via via1 1.0 [gate_y m6]
wire m2 1.0 [gate_y m6] 1.0 [expr {$p1_line + 1.4}]
pin pbias m2 1.0 [expr {$p1_line + 1.2}]

# ---- output tracks to the Miller capacitors
foreach side {-1 1} {
    lassign $miller($side) cx cy strip
    set bx [expr {$cx - $side * ($miller_wl / 2.0 + 0.6)}]
    via via2 $bx $track(low)
    wire m2 $bx $track(low) [expr {$side * $column(out)}] $track(low)
}

# ---- capacitor array and its side lines
array set ends [draw_array $array_y]

# summing nodes join their two tracks
foreach net {sump sumn} {
    lassign [lindex $ends($net) 0] x y1
    set y2 [lindex $ends($net) 1 1]
    wire m4 $x $y1 $x $y2 0.6
    pin $net m4 $x [expr {($y1 + $y2) / 2.0}]
}

# inputs and vcm from the array down to the OTA
lassign [lindex $ends(ginp) 0] x y
wire m4 $x $y $x $track(ginp) 0.6
wire m4 $x $track(ginp) $column(inp) $track(ginp) 0.6
pin ginp m4 $x [expr {$track(ginp) + 5.0}]
lassign [lindex $ends(ginn) 0] x y
wire m4 $x $y $x $track(ginp) 0.6
wire m4 $x $track(ginp) $column(inn) $track(ginp) 0.6
pin ginn m4 $x [expr {$track(ginp) + 5.0}]
foreach point $ends(vcm) {
    lassign $point x y
    wire m4 $x $y $x $track(vcm4) 0.6
}
wire m4 [expr {-[lindex $ends(vcm) 0 0]}] $track(vcm4) [lindex $ends(vcm) 0 0] $track(vcm4) 0.6
pin vcm m4 -60.0 $track(vcm4)
foreach {net x} [list inp $column(inp) inn $column(inn) vcm $column(vcm)] {
    set top [expr {$net eq "vcm" ? $track(vcm4) : $track(ginp)}]
    via via3 $x $top
    wire m3 $x $top $x $track($net)
    via via2 $x $track($net)
}

# Miller top plate down to the zero resistor foot, under the ground rail
foreach side {-1 1} {
    lassign $miller($side) cx cy strip row
    set low $zero_foot($side)
    set rx [expr {$side * $column(zero)}]
    wire m4 $cx $row $cx $low 0.6
    via via3 $cx $low
    wire m3 $cx $low [expr {$cx - $side * 0.6}] $low 0.4
    via via2 [expr {$cx - $side * 0.6}] $low
    wire m2 [expr {$cx - $side * 0.6}] $low $rx $low
    via via1 $rx $low
}

# array dummies down to the ground rail
foreach side {-1 1} {
    set x [expr {$side * $column(ground)}]
    set y [expr {$n1_line + 0.6}]
    wire m3 $x [expr {$array_y + [lindex $row_y 0] - $unit_wl / 2.0}] $x $y 0.6
    drop $x $n1_line $y
}

# ---- CMFB chain ends to their tails
foreach side {-1 1} first {sb sa} final {rb ra} {
    foreach net [list $first $final] rx [list [lindex $chain($side) 0] [lindex $chain($side) end]] \
        leg [list [expr {-$side * 0.415}] [expr {$side * 0.415}]] {
        set cy $track([expr {$net eq $first ? "sb" : "rb"}])
        set tail [dict get {sb m7cm rb m8cm sa m5cm ra m6cm} $net]
        set lx [expr {$rx + $leg}]
        via via1 $lx $chain_y
        wire m2 $lx $chain_y $lx $cy
        wire m2 $lx $cy [contact $tail 0] $cy
    }
}

file mkdir $out_dir
gds write $out_dir/core.gds

# ----------------------------------------------------------------------------
# Bias cell
# ----------------------------------------------------------------------------
# nMOS row: ibias diode and its copy; pMOS row above: pbias diode. The two
# nMOS stand side by side in one orientation. Metal2 tracks run along x
# between the rows, from the bottom: ibias, pbias.

array set bias_track {
    ibias  4.0
    pbias  5.6
}
set bias_n_line 0.0
set bias_p_line 9.8

set drawing bias
cellname create bias
load bias

# name, device, finger width, length, fingers, gate at the bottom
row $bias_n_line bottom {
    mn0  nfet_01v8  2  2  1  0
    mn1  nfet_01v8  2  2  1  0
}
row $bias_p_line top {
    mp1  pfet_01v8  2  2  1  1
}
foreach name {mn0 mn1 mp1} { to_rail $name }

# supplies along the ring rails
set west [lindex [dict get $dev(mn0) ring] 0]
set east [lindex [dict get $dev(mn1) ring] 2]
wire m1 $west $bias_n_line $east $bias_n_line
set west_p [lindex [dict get $dev(mp1) ring] 0]
set east_p [lindex [dict get $dev(mp1) ring] 2]
wire m1 $west_p $bias_p_line $east_p $bias_p_line

# ibias: diode and copy gates
diode mn0 [dict get $dev(mn0) yg]
gate_to mn0 0 $bias_track(ibias)
gate_to mn1 0 $bias_track(ibias)
wire m2 [expr {$west - 1.0}] $bias_track(ibias) [finger mn1 0] $bias_track(ibias)

# pbias: copy drain up to the pMOS diode
set x [contact mn1 0]
set y [dict get $dev(mn1) yg]
drop $x $y [expr {$y + 0.55}]
riser $x [expr {$y + 0.55}] $bias_track(pbias)
diode mp1 [dict get $dev(mp1) yg]
gate_to mp1 0 $bias_track(pbias)
wire m2 [expr {$west - 1.0}] $bias_track(pbias) [expr {$east + 1.0}] $bias_track(pbias)

# ports
pin ibias m2 [expr {$west - 0.8}] $bias_track(ibias)
pin pbias m2 [expr {$east + 0.8}] $bias_track(pbias)
pin avdd  m1 [expr {$west_p + 1.0}] $bias_p_line
pin avss  m1 [expr {$west + 1.0}] $bias_n_line

gds write $out_dir/bias.gds
quit -noprompt
