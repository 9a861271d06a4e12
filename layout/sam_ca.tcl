# ------------------------------------------------------------------------------
# sam_ca.tcl    drawn charge amplifier with op-amp and trim array
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sam_ca.tcl

set out_gds build/layout/sam_ca.gds
file mkdir [file dirname $out_gds]

# ------------------------------------------------------------------------------
# Paint helpers (um, snapped to the 5 nm grid)
# ------------------------------------------------------------------------------

proc grid {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 w} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc mc {x y} {square m1 $x $y 0.145; square mcon $x $y 0.085}
proc v1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    square via1 $x $y 0.13
}
proc v2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square m3 $x $y 0.25
    square via2 $x $y 0.14
}
proc v3 {x y} {square m3 $x $y 0.25; square m4 $x $y 0.165; square via3 $x $y 0.16}
proc v12 {x y} {v1 $x $y; v2 $x $y}
proc v123 {x y} {v1 $x $y; v2 $x $y; v3 $x $y}

proc alternate {count even odd} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {lappend list [expr {$i % 2 ? $odd : $even}]}
    return $list
}

proc label_port {name layer x y} {
    square $layer $x $y 0.2
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Kit devices, one cell per size
# ------------------------------------------------------------------------------

set ring [dict create]

proc kit_cell {name device params} {
    global ring
    if {[dict exists $ring $name]} {return $name}
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    set fixed [property FIXED_BBOX]
    set box {}
    foreach v $fixed {lappend box [magic::i2u $v]}
    dict set ring $name $box
    return $name
}

proc finger {device w l} {
    set name [string map {. p} "${device}_w${w}_l${l}"]
    return [kit_cell $name sky130_fd_pr__$device [list w $w l $l nf 1]]
}

proc place {top cell x y {orient 0}} {
    load $top
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------
# A row is a line of single-finger cells at ring pitch, so neighbouring rings
# share one tap wall. Each finger is {left gate right}; a gate of "-" is a
# dummy tied to the ring. Source and drain buses run in metal 2 inside the
# diffusion, gate buses in metal 1 beyond the ring. Every bus is kept by net
# so that a track can tap it.

set bus [dict create]
set rows [dict create]

proc cell_size {cell} {
    regexp {_w([0-9p]+)_l([0-9p]+)$} $cell -> w l
    return [list [string map {p .} $w] [string map {p .} $l]]
}

proc row {top name cell xc yc fingers sd gates} {
    global ring bus rows
    lassign [dict get $ring $cell] rx1 ry1 rx2 ry2
    lassign [cell_size $cell] w l
    set pitch [expr {$rx2 - $rx1}]
    set strip [expr {($l + 0.29) / 2.0}]
    set gate_offset [expr {$w / 2.0 + ([string match *pfet* $cell] ? 0.32 : 0.275)}]
    set count [llength $fingers]
    set x0 [expr {$xc - ($count - 1) * $pitch / 2.0}]
    set left [expr {$x0 + $rx1}]
    set right [expr {$x0 + ($count - 1) * $pitch + $rx2}]
    set top_ring [expr {$yc + $ry2}]
    set bottom_ring [expr {$yc + $ry1}]
    set gate_width [expr {min(0.5, max(0.29, $l - 0.04))}]
    dict set rows $name [list $left $right $bottom_ring $top_ring]

    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place $top $cell $x $yc
        load $top
        lassign [lindex $fingers $i] net_left net_gate net_right
        foreach net [list $net_left $net_right] side {-1 1} {
            v1 [expr {$x + $side * $strip}] [expr {$yc + [dict get $sd $net]}]
        }
        if {$net_gate eq "-"} {
            vwire m1 $x [expr {$yc + $gate_offset}] $top_ring $gate_width
            mc $x $top_ring
        } else {
            lassign [dict get $gates $net_gate] side offset
            set pad [expr {$yc + $side * $gate_offset}]
            set end [expr {$yc + $side * ($ry2 + $offset)}]
            vwire m1 $x $pad $end $gate_width
        }
    }

    dict for {net offset} $sd {
        set y [expr {$yc + $offset}]
        hwire m2 $y $left $right 0.26
        dict lappend bus $net [list m2 $y $left $right]
    }
    dict for {net spec} $gates {
        lassign $spec side offset
        set y [expr {$yc + $side * ($ry2 + $offset)}]
        hwire m1 $y $left $right 0.3
        dict lappend bus $net [list m1 $y $left $right]
    }
}

# Tie a row's ring to one of its buses where the bus crosses the end walls
proc ring_tie {name y} {
    global rows
    lassign [dict get $rows $name] left right bottom top
    foreach x [list $left $right] {
        mc $x $y
        v1 $x $y
    }
}

# Tie a ring with no rail bus through a stub on its left wall
proc ring_stub {name y} {
    global rows bus
    lassign [dict get $rows $name] left
    mc $left $y
    v1 $left $y
    dict lappend bus vss [list m2 $y $left $left]
}

# Vertical stacking of rows
set cursor 0.0

proc stack {cell below above} {
    global ring cursor
    lassign [dict get $ring $cell] rx1 ry1 rx2 ry2
    set yc [expr {$cursor + $below - $ry1}]
    set cursor [expr {$yc + $ry2 + $above}]
    return $yc
}

# ------------------------------------------------------------------------------
# Clamps and other single small devices
# ------------------------------------------------------------------------------
# A clamp abuts the right wall of a row, so its ring joins the row's ring, and
# its drain sits on the row's bus of that net. Its source runs in metal 2 to
# its own ring wall opposite the gate, and its gate leaves in metal 1 towards
# a track on the right.

proc clamp {top row_name cell net y gate_side gate_net {flip 0}} {
    global ring rows bus
    lassign [dict get $rows $row_name] left right
    lassign [dict get $ring $cell] rx1 ry1 rx2 ry2
    lassign [cell_size $cell] w l
    set x [expr {$right + 0.5 - $rx1}]
    place $top $cell $x $y
    load $top
    hwire li $y $right [expr {$right + 0.5}] 0.3
    set strip [expr {($l + 0.29) / 2.0}]
    set gate_offset [expr {$w / 2.0 + ([string match *pfet* $cell] ? 0.32 : 0.275)}]

    set drain [expr {$x - $strip}]
    set source [expr {$x + $strip}]
    if {$flip} {lassign [list $source $drain] drain source}
    v1 $drain $y
    if {$flip} {
        dict lappend bus $net [list m2 $y $drain $drain]
    } else {
        hwire m2 $y $right $drain 0.26
    }
    v1 $source $y
    set wall [expr {$y - $gate_side * $ry2}]
    vwire m2 $source $y $wall 0.26
    v1 $source $wall
    mc $source $wall

    set pad [expr {$y + $gate_side * $gate_offset}]
    set end [expr {$y + $gate_side * ($ry2 + 0.5)}]
    vwire m1 $x $pad [expr {$end + $gate_side * 0.15}] 0.29
    set unused [expr {$y - $gate_side * $gate_offset}]
    rect m1 [expr {$x - 0.145}] [expr {$unused + $gate_side * 0.115}] \
        [expr {$x + 0.145}] [expr {$unused - $gate_side * 0.185}]
    dict lappend bus $gate_net [list m1 $end $x $x]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# Each net of the op-amp has one vertical metal 3 track. A tap stretches the
# bus to the track and drops the vias, so every tap is a plain crossing.

set track [dict create]
set span [dict create]

proc tap {net {index all}} {
    global bus track span
    set x [dict get $track $net]
    set list [dict get $bus $net]
    if {$index ne "all"} {set list [list [lindex $list $index]]}
    foreach item $list {
        lassign $item layer y x1 x2
        if {$x < $x1} {hwire $layer $y [expr {$x - 0.2}] $x1 [expr {$layer eq "m1" ? 0.3 : 0.26}]}
        if {$x > $x2} {hwire $layer $y $x2 [expr {$x + 0.2}] [expr {$layer eq "m1" ? 0.3 : 0.26}]}
        if {$layer eq "m1"} {v12 $x $y} else {v2 $x $y}
        dict lappend span $net $y
    }
}

proc draw_tracks {width_of} {
    global track span
    dict for {net ys} $span {
        set x [dict get $track $net]
        set w [expr {[dict exists $width_of $net] ? [dict get $width_of $net] : 0.4}]
        vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $w
    }
}

# ------------------------------------------------------------------------------
# Op-amp
# ------------------------------------------------------------------------------

set amp sam_opamp
load $amp

# ------------------------------------------------------------------
# Bias mirror M9/M10, unit fingers interleaved 3:2
# ------------------------------------------------------------------
set cell [finger nfet_01v8 5 1]
set dummy {vss - vss}
set m10 {tail ib vss}
set m9 {ib ib vss}
set y [stack $cell 0 1.5]
row $amp bias $cell 0 $y [list $dummy $m10 $m9 $m10 $m9 $m10 $dummy] \
    {tail 1.5 ib 0 vss -1.5} {ib {1 0.6}}
ring_tie bias [expr {$y - 1.5}]

# ------------------------------------------------------------------
# Input pair M1/M2, AABBBBAA between dummies, in one guard ring
# ------------------------------------------------------------------
set cell [finger nfet_01v8_lvt 6 5]
set dummy {vss - vss}
set a1 {tail inp n1}
set a2 {n1 inp tail}
set b1 {tail inn n2}
set b2 {n2 inn tail}
set y [stack $cell 2.0 1.5]
row $amp pair $cell 0 $y [list $dummy $a1 $a2 $b1 $b2 $b1 $b2 $a1 $a2 $dummy] \
    {n1 1.6 tail 0 n2 -1.6 vss 2.6} {inp {1 0.6} inn {-1 0.6}}
ring_tie pair [expr {$y + 2.6}]

# ------------------------------------------------------------------
# Loads M3/M4, same pattern
# ------------------------------------------------------------------
set cell [finger pfet_01v8 8 2]
set dummy {vdd - vdd}
set a1 {vdd n1 n1}
set a2 {n1 n1 vdd}
set b1 {vdd n2 n2}
set b2 {n2 n2 vdd}
set y [stack $cell 2.5 1.5]
row $amp load $cell 0 $y [list $dummy $a1 $a2 $b1 $b2 $b1 $b2 $a1 $a2 $dummy] \
    {n1 2.0 vdd 0 n2 -2.0} {n1 {1 0.6} n2 {-1 0.6}}
ring_tie load $y

# ------------------------------------------------------------------
# Class-AB bias mirrors M16/M17, ABBA
# ------------------------------------------------------------------
set cell [finger pfet_01v8 6.5 3.2]
set a1 {vdd n1 vbn2}
set a2 {vbn2 n1 vdd}
set b1 {vdd n2 vbn2}
set b2 {vbn2 n2 vdd}
set y [stack $cell 1.5 1.5]
row $amp cross $cell 0 $y [list $dummy $a1 $b2 $b1 $a2 $dummy] \
    {vbn2 1.5 vdd -1.5} {n1 {1 0.6} n2 {-1 0.6}}
ring_tie cross [expr {$y - 1.5}]

# ------------------------------------------------------------------
# Replica M23 on vdd
# ------------------------------------------------------------------
set cell [finger pfet_01v8_lvt 3 0.5]
set y [stack $cell 1.5 1.5]
row $amp replica $cell 0 $y [list {vdd pr pr}] \
    {pr 1.3 vdd 0 vbp2 -1.3} {pr {1 0.6}}
ring_tie replica $y

# ------------------------------------------------------------------
# Replica bias M26, M15 and M25
# ------------------------------------------------------------------
set cell [finger nfet_01v8_lvt 1 0.5]
set y [stack $cell 2.5 1.5]
row $amp bias_r $cell 0 $y [list {r1 r1 vss}] {r1 0.25 vss -0.25} {r1 {1 0.6}}
ring_tie bias_r [expr {$y - 0.25}]

set y [stack $cell 1.5 1.5]
row $amp bias_q $cell 0 $y [list {vbp2 r1 vss}] {vbp2 0.25 vss -0.25} {r1 {1 0.6}}
ring_tie bias_q [expr {$y - 0.25}]

set cell [finger nfet_01v8_lvt 2 0.5]
set y [stack $cell 1.5 1.5]
row $amp bias_v $cell 0 $y [list {vbn2 vbn2 r1}] \
    {vbn2 0.5 r1 -0.5} {vbn2 {1 0.6}}
ring_stub bias_v $y

# ------------------------------------------------------------------
# B-ratio mirrors M5/M6, ABBA four times
# ------------------------------------------------------------------
set cell [finger pfet_01v8 6.5 1.2]
set dummy {vdd - vdd}
set a1 {vdd n1 n3}
set a2 {n3 n1 vdd}
set b1 {vdd n2 y}
set b2 {y n2 vdd}
set y [stack $cell 2.5 1.5]
row $amp mirror $cell 0 $y [list $dummy $a1 $b2 $b1 $a2 $a1 $b2 $b1 $a2 \
    $a1 $b2 $b1 $a2 $a1 $b2 $b1 $a2 $dummy] \
    {n3 1.6 vdd 0 y -1.6} {n1 {1 0.6} n2 {-1 0.6}}
ring_tie mirror $y

# ------------------------------------------------------------------
# NMOS mirror M7/M8, each split in two, ABBA
# ------------------------------------------------------------------
set cell [finger nfet_01v8 4 3]
set dummy {vss - vss}
set a1 {vss n3 n3}
set a2 {n3 n3 vss}
set b1 {x n3 vss}
set b2 {vss n3 x}
set y [stack $cell 2.5 1.5]
row $amp mirror_n $cell 0 $y [list $dummy $a1 $b1 $b2 $a2 $dummy] \
    {n3 1.3 vss 0 x -1.3} {n3 {1 0.6}}
ring_tie mirror_n $y

# ------------------------------------------------------------------
# Floating NMOS M21
# ------------------------------------------------------------------
set cell [finger nfet_01v8_lvt 2 0.5]
set y [stack $cell 1.5 1.5]
row $amp float_n $cell 0 $y [alternate 4 {y vbn2 x} {x vbn2 y}] \
    {y 0.5 x -0.5} {vbn2 {1 0.6}}
ring_stub float_n $y

# ------------------------------------------------------------------
# Floating PMOS M22 and replica M24, each in a well of its own source
# ------------------------------------------------------------------
set cell [finger pfet_01v8_lvt 4 0.5]
set y [stack $cell 2.5 1.5]
row $amp float_p $cell 0 $y [alternate 4 {y vbp2 x} {x vbp2 y}] \
    {x 0.8 y -0.8} {vbp2 {1 0.6}}
ring_tie float_p [expr {$y - 0.8}]

set y [stack $cell 2.5 1.5]
row $amp replica_p $cell 0 $y [list {pr vbp2 vbp2}] \
    {vbp2 0.8 pr -0.8} {vbp2 {1 0.6}}
ring_tie replica_p [expr {$y - 0.8}]

# ------------------------------------------------------------------
# Output PMOS M11
# ------------------------------------------------------------------
set cell [finger pfet_01v8_lvt 3 0.5]
set y [stack $cell 1.5 1.5]
row $amp out_p $cell 0 $y [alternate 10 {vdd y out} {out y vdd}] \
    {out 0.7 vdd -0.7} {y {1 0.6}}
ring_tie out_p [expr {$y - 0.7}]

# ------------------------------------------------------------------
# Output NMOS M14
# ------------------------------------------------------------------
set cell [finger nfet_01v8_lvt 1 0.5]
set y [stack $cell 2.5 1.5]
row $amp out_n $cell 0 $y [alternate 10 {vss x out} {out x vss}] \
    {out 0.25 vss -0.25} {x {1 0.6}}
ring_tie out_n [expr {$y - 0.25}]

# ------------------------------------------------------------------
# Compensation Cc and Rc
# ------------------------------------------------------------------
set cc [kit_cell cap_cc sky130_fd_pr__cap_mim_m3_1 {w 24.495 l 24.495}]
lassign [dict get $ring $cc] fx1 fy1 fx2 fy2
set cc_x -6.0
set cc_y [expr {$cursor + 2.0 - $fy1}]
place $amp $cc $cc_x $cc_y
load $amp
set plate_left [expr {$cc_x + $fx1}]
rect m3 [expr {$plate_left - 1.2}] [expr {$cc_y - 0.5}] $plate_left [expr {$cc_y + 0.5}]
v2 [expr {$plate_left - 0.7}] $cc_y
dict lappend bus out [list m2 $cc_y [expr {$plate_left - 0.7}] [expr {$plate_left - 0.7}]]

set rc_l 15.87
set rc [kit_cell res_rc sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $rc_l]]
lassign [dict get $ring $rc] gx1 gy1 gx2 gy2
set rc_x [expr {$cc_x + $fx2 + 4.0 - $gx1}]
place $amp $rc $rc_x $cc_y
load $amp
set pad [expr {$rc_l / 2.0 + 1.0}]
v123 $rc_x [expr {$cc_y + $pad}]
set over [expr {$cc_y + $fy2 + 1.2}]
vwire m4 $rc_x [expr {$cc_y + $pad}] $over 0.6
hwire m4 $over [expr {$cc_x + ($fx1 + $fx2) / 2.0}] $rc_x 0.6
vwire m4 [expr {$cc_x + ($fx1 + $fx2) / 2.0}] [expr {$cc_y + $fy2 - 2.0}] $over 0.6
v1 $rc_x [expr {$cc_y - $pad}]
dict lappend bus x [list m2 [expr {$cc_y - $pad}] $rc_x $rc_x]
mc [expr {$rc_x + $gx1}] [expr {$cc_y - 5.0}]
v1 [expr {$rc_x + $gx1}] [expr {$cc_y - 5.0}]
dict lappend bus vss [list m2 [expr {$cc_y - 5.0}] [expr {$rc_x + $gx1}] [expr {$rc_x + $gx1}]]
set amp_top [expr {$over + 1.0}]

# ------------------------------------------------------------------
# Enable clamps and the enable inverter M30/M31
# ------------------------------------------------------------------
set nclamp [finger nfet_01v8 0.42 0.15]
set pclamp [finger pfet_01v8 0.42 0.15]
set pinv [finger pfet_01v8 0.84 0.15]
proc row_y {name} {
    global rows
    lassign [dict get $rows $name] left right bottom top
    return [expr {($bottom + $top) / 2.0}]
}
clamp $amp bias $nclamp ib [row_y bias] 1 enb
clamp $amp mirror_n $nclamp n3 [expr {[row_y mirror_n] + 1.3}] 1 enb
clamp $amp mirror_n $nclamp x [expr {[row_y mirror_n] - 1.3}] -1 enb
clamp $amp out_n $nclamp out [expr {[row_y out_n] + 0.25}] 1 enb
clamp $amp bias_r $nclamp r1 [expr {[row_y bias_r] + 0.25}] 1 enb
clamp $amp bias_v $nclamp vbn2 [expr {[row_y bias_v] + 0.5}] 1 enb
clamp $amp bias_q $nclamp enb [row_y bias_q] 1 en 1
clamp $amp load $pclamp n1 [expr {[row_y load] + 2.0}] 1 en
clamp $amp load $pclamp n2 [expr {[row_y load] - 2.0}] -1 en
clamp $amp mirror $pclamp y [expr {[row_y mirror] - 1.6}] -1 en
clamp $amp replica $pclamp pr [expr {[row_y replica] + 1.3}] 1 en
clamp $amp replica $pclamp vbp2 [expr {[row_y replica] - 1.3}] -1 en
clamp $amp out_p $pinv enb [row_y out_p] 1 en 1

# ------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------
# Signal tracks run on the left of the rows, the enable pair on the right.
set x -34.0
foreach net {n1 n2 tail inp inn ib n3 y x vbn2 vbp2 pr r1 out} {
    dict set track $net $x
    set x [expr {$x - 1.0}]
}
dict set track vdd [expr {$x - 0.8}]
dict set track vss [expr {$x - 3.0}]
dict set track enb 36.0
dict set track en 37.5

foreach net [dict keys $bus] {tap $net}
foreach net {inp inn ib en vdd vss} {dict lappend span $net -3.0}
foreach net {vdd vss} {dict lappend span $net $amp_top}
draw_tracks {vdd 1.6 vss 1.6}

# ------------------------------------------------------------------------------
# Charge amplifier top
# ------------------------------------------------------------------------------

set top sam_ca
load $top

proc amp_pin {net} {
    global track amp_x
    return [expr {$amp_x - [dict get $track $net]}]
}

# The op-amp is mirrored so that its tracks face the array
set amp_x 60.0
load $top
getcell $amp h child 0 0 parent [grid $amp_x]um 0um

# ------------------------------------------------------------------------------
# MIM array: Cf, trim and dummies
# ------------------------------------------------------------------------------
# The eight Cf units stand in two 2 x 2 blocks on either side of the trim
# block. Trim rows are whole plates, ordered so that every plate has its
# centroid at the array centre; the first and last rows hold the small plates
# point-symmetrically. The trim block has a ring of dummy units, and a second
# ring runs round the whole array. Dummies have both plates on vss.

set unit [kit_cell cap_unit sky130_fd_pr__cap_mim_m3_1 {w 2 l 2}]
set half [kit_cell cap_half sky130_fd_pr__cap_mim_m3_1 {w 2 l 1}]
set cf_unit [kit_cell cap_cf sky130_fd_pr__cap_mim_m3_1 {w 25 l 25}]

set pitch_x 5.06
set pitch_y 3.6
set cf_pitch_x 28.06
set cf_pitch_y 26.6
set mid 35.0

set ring_left 120.0
set cf_left [list 136.86 164.92]
set trim_x0 187.28
set cf_right [list 257.0 285.06]
set ring_right 302.0
set ring_reach 32.7

proc unit_x {c} {global trim_x0 pitch_x; expr {$trim_x0 + $c * $pitch_x}}
proc unit_y {r} {global mid pitch_y; expr {$mid + ($r - 6.5) * $pitch_y}}

# Dummy: top plate strapped to the bottom-plate contact
proc dummy {x y} {
    global top unit
    place $top $unit $x $y
    load $top
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 1.6}] [expr {$y + 0.3}]
}

# ------------------------------------------------------------------
# Trim block
# ------------------------------------------------------------------
set plan {
    {plate3 plate2 plate3 plate1 plate0 plate3 plate2 plate3}
    plate_h plate5 plate_h plate5 plate4 plate4 plate5 plate_h plate5 plate_h
    {plate3 plate2 plate3 plate_half plate1 plate3 plate2 plate3}
}
set plan [list [lindex $plan 0] {*}[lrange $plan 1 10] [lindex $plan 11]]

for {set r 0} {$r < 14} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set x [unit_x $c]
        set y [unit_y $r]
        if {$r == 0 || $r == 13 || $c == 0 || $c == 9} {
            dummy $x $y
            if {$c < 9 && ($r == 0 || $r == 13)} {
                rect m3 [expr {$x + 1.9}] [expr {$y - 0.4}] [expr {$x + $pitch_x - 1.9}] [expr {$y + 0.4}]
            }
            if {$r < 13 && ($c == 0 || $c == 9)} {
                rect m3 [expr {$x - 0.4}] [expr {$y + 1.15}] [expr {$x + 0.4}] [expr {$y + $pitch_y - 1.15}]
            }
            continue
        }
        set plate [lindex $plan [expr {$r - 1}]]
        if {[llength $plate] > 1} {set plate [lindex $plate [expr {$c - 1}]]}
        place $top [expr {$plate eq "plate_half" ? $half : $unit}] $x $y
        load $top
    }
}

# sens: a strap down every column and one bus through the centre gap
for {set c 1} {$c < 9} {incr c} {
    vwire m4 [expr {[unit_x $c] - 0.73}] [unit_y 1] [unit_y 12] 1.0
}
hwire m4 $mid [expr {[lindex $cf_left 1] + 13.17}] [expr {[lindex $cf_right 0] - 13.17}] 0.6

# Whole rows: bottom plates bridged in metal 3, leaving on the left in metal 2
set left_channel [dict create plate_h 180.5 plate5 182.0 plate4 183.5]
for {set r 2} {$r < 12} {incr r} {
    set y [unit_y $r]
    set plate [lindex $plan [expr {$r - 1}]]
    for {set c 1} {$c < 8} {incr c} {
        set x [unit_x $c]
        rect m3 [expr {$x + 1.9}] [expr {$y - 0.5}] [expr {$x + $pitch_x - 1.9}] [expr {$y + 0.5}]
    }
    set x [expr {[unit_x 1] - 2.53}]
    rect m3 $x [expr {$y - 0.25}] [expr {[unit_x 1] - 1.9}] [expr {$y + 0.25}]
    v2 $x $y
    set bus_x [dict get $left_channel $plate]
    hwire m2 $y [expr {$bus_x - 0.2}] $x 0.3
    v2 $bus_x $y
    dict lappend plate_span $plate $y
}

# Small plates: each unit drops to a metal 3 track above or below the block
set below [dict create plate3 0 plate2 1 plate1 2 plate0 3]
set above [dict create plate3 0 plate2 1 plate1 2 plate_half 3]
set right_channel [dict create plate3 236.3 plate2 237.5 plate1 238.7 plate0 239.9 plate_half 241.1]
foreach r {1 12} order [list $below $above] side {-1 1} {
    set y [unit_y $r]
    set row_plan [lindex $plan [expr {$r - 1}]]
    for {set c 1} {$c < 9} {incr c} {
        set plate [lindex $row_plan [expr {$c - 1}]]
        set x [expr {[unit_x $c] + 0.85}]
        set ty [expr {$mid + $side * (26.1 + [dict get $order $plate])}]
        v2 $x $y
        vwire m2 $x $y $ty 0.3
        v2 $x $ty
        dict lappend track_x "$plate$side" $x
    }
    dict for {plate index} $order {
        set ty [expr {$mid + $side * (26.1 + $index)}]
        set xs [dict get $track_x "$plate$side"]
        set bus_x [dict get $right_channel $plate]
        set end [expr {[dict get $right_channel plate3] - 0.8}]
        hwire m3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$end + 0.25}] 0.5
        v2 $end $ty
        hwire m2 $ty $end $bus_x 0.3
        v2 $bus_x $ty
        dict lappend plate_span $plate $ty
    }
}

# Channel buses, then under the outer ring in metal 2
set over_ring [expr {$mid + $ring_reach + 2.7}]
foreach channel [list $left_channel $right_channel] {
    dict for {plate bus_x} $channel {
        set ys [dict get $plate_span $plate]
        set low [tcl::mathfunc::min {*}$ys]
        vwire m3 $bus_x [expr {$low - 0.25}] [expr {$mid + 29.8}] 0.5
        v2 $bus_x [expr {$mid + 29.8}]
        vwire m2 $bus_x [expr {$mid + 29.8}] $over_ring 0.3
        v2 $bus_x $over_ring
        dict set plate_end $plate $bus_x
    }
}

# Trim ring to the outer ring
set x [expr {[unit_x 0] + 0.85}]
v2 $x [unit_y 13]
vwire m2 $x [unit_y 13] [expr {$mid + $ring_reach}] 0.3
v2 $x [expr {$mid + $ring_reach}]

# ------------------------------------------------------------------
# Cf blocks
# ------------------------------------------------------------------
set ca_out_y [expr {$mid - 30.0}]
set strip 13.17
foreach pair [list $cf_left $cf_right] {
    lassign $pair x1 x2
    foreach side {-1 1} {
        set y [expr {$mid + $side * $cf_pitch_y / 2.0}]
        place $top $cf_unit $x1 $y h
        place $top $cf_unit $x2 $y
    }
    load $top
    rect m4 [expr {$x1 - 8.0}] [expr {$mid - 1.1}] [expr {$x2 + 8.0}] [expr {$mid + 1.1}]
    foreach x [list [expr {$x1 - $strip}] [expr {$x2 + $strip}]] {
        vwire m4 $x [expr {$mid - 1.0}] [expr {$mid + 1.0}] 0.48
    }
    foreach side {-1 1} {
        set y [expr {$mid + $side * $cf_pitch_y / 2.0}]
        rect m3 [expr {$x1 + 13.4}] [expr {$y - 5.0}] [expr {$x2 - 13.4}] [expr {$y + 5.0}]
    }
    set bottom [expr {$mid - $cf_pitch_y / 2.0 - 12.0}]
    foreach x [list $x1 $x2] {
        vwire m4 $x $ca_out_y $bottom 0.6
        v3 $x $ca_out_y
        v2 $x $ca_out_y
    }
}
hwire m2 $ca_out_y [expr {[lindex $cf_left 0] - 0.5}] [expr {$ring_right + 12.0}] 0.5

# ------------------------------------------------------------------
# Outer ring
# ------------------------------------------------------------------
set steps_x 35
set steps_y 17
set step_x [expr {($ring_right - $ring_left) / $steps_x}]
set step_y [expr {2.0 * $ring_reach / $steps_y}]
for {set i 0} {$i <= $steps_x} {incr i} {
    set x [expr {$ring_left + $i * $step_x}]
    foreach y [list [expr {$mid - $ring_reach}] [expr {$mid + $ring_reach}]] {
        dummy $x $y
        if {$i < $steps_x} {
            rect m3 [expr {$x + 1.9}] [expr {$y - 0.4}] [expr {$x + $step_x - 1.9}] [expr {$y + 0.4}]
        }
    }
}
for {set i 1} {$i < $steps_y} {incr i} {
    set y [expr {$mid - $ring_reach + $i * $step_y}]
    foreach x [list $ring_left $ring_right] {
        dummy $x $y
    }
}
foreach x [list $ring_left $ring_right] {
    vwire m3 $x [expr {$mid - $ring_reach}] [expr {$mid + $ring_reach}] 0.8
}

# ------------------------------------------------------------------------------
# Logic and plate drivers
# ------------------------------------------------------------------------------
# One column per gate input: NMOS below, PMOS above, the gate joined straight
# through the channel between them. Strips drop in metal 2 to metal 3 tracks
# in the channels below the NMOS row and above the PMOS row, gates reach the
# tracks of the middle channel, and metal 4 joins a net's tracks.

set n_cell [finger nfet_01v8 0.42 0.15]
set p_cell [finger pfet_01v8 0.84 0.15]
set p_nor [finger pfet_01v8 1.68 0.15]
set n_tg [finger nfet_01v8 1 0.15]
set p_tg [finger pfet_01v8 2 0.15]

set columns {}
proc inverter {in out {supply vdd}} {
    global columns n_cell p_cell
    lappend columns [list $n_cell [list $out $in vss] $p_cell [list $out $in $supply]]
}
inverter ca_rst reset_b
inverter reset_b reset_buf
inverter phi phi_n
inverter phib phib_n
inverter half half_n
foreach k {0 1 2 3 4 5} {inverter trim$k trim${k}_n}
inverter phib_n plate_h vddf
inverter half_n plate_half vddf
foreach k {0 1 2 3 4 5} {
    lappend columns [list $n_cell [list plate$k phi_n vss] $p_nor [list vddf phi_n nor$k]]
    lappend columns [list $n_cell [list vss trim${k}_n plate$k] $p_nor [list nor$k trim${k}_n plate$k]]
}
lappend columns [list $n_tg {rst_mid reset_buf ca_out} "" {}]
lappend columns [list "" {} $p_tg {rst_mid reset_b ca_out}]

set logic_x0 190.0
set logic_pitch 3.0
set row_n 98.0
set row_p 119.5
set stubs {}
set gate_taps {}

proc device {cell x y nets side ring_net} {
    global ring stubs top
    lassign [dict get $ring $cell] rx1 ry1 rx2 ry2
    lassign [cell_size $cell] w l
    place $top $cell $x $y
    load $top
    set strip [expr {($l + 0.29) / 2.0}]
    set offset [expr {$w / 2.0 + ([string match *pfet* $cell] ? 0.32 : 0.275)}]
    lassign $nets left gate right
    set channel [expr {$side < 0 ? "below" : "above"}]
    foreach net [list $left $right] dx [list [expr {-$strip}] $strip] {
        v1 [expr {$x + $dx}] $y
        lappend stubs [list $channel $net [expr {$x + $dx}] $y]
    }
    set wall [expr {$x + $rx2}]
    mc $wall $y
    v1 $wall $y
    lappend stubs [list $channel $ring_net $wall $y]
    set unused [expr {$y + $side * $offset}]
    rect m1 [expr {$x - 0.145}] [expr {$unused - $side * 0.115}] \
        [expr {$x + 0.145}] [expr {$unused + $side * 0.185}]
    return [expr {$y - $side * $offset}]
}

set column 0
foreach spec $columns {
    lassign $spec ncell nnets pcell pnets
    set x [expr {$logic_x0 + $column * $logic_pitch}]
    set ends {}
    if {$ncell ne ""} {
        lappend ends [device $ncell $x $row_n $nnets -1 vss]
        set gate [lindex $nnets 1]
    }
    if {$pcell ne ""} {
        lappend ends [device $pcell $x $row_p $pnets 1 vdd]
        set gate [lindex $pnets 1]
    }
    lappend gate_taps [list $gate $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    incr column
}
set logic_x1 [expr {$logic_x0 + ($column - 1) * $logic_pitch}]
rect nwell [expr {$logic_x0 - 1.1}] [expr {$row_p - 2.2}] [expr {$logic_x1 + 1.1}] [expr {$row_p + 2.2}]

# ------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------
set channel_nets [dict create below {} middle {} above {}]
foreach stub $stubs {
    lassign $stub channel net
    if {[lsearch [dict get $channel_nets $channel] $net] < 0} {dict lappend channel_nets $channel $net}
}
foreach tap $gate_taps {
    set net [lindex $tap 0]
    if {[lsearch [dict get $channel_nets middle] $net] < 0} {dict lappend channel_nets middle $net}
}
set channel_y [dict create]
proc channel_track {channel net} {
    global channel_nets row_n row_p
    set index [lsearch [dict get $channel_nets $channel] $net]
    switch $channel {
        below  {return [expr {$row_n - 2.4 - 0.8 * $index}]}
        middle {return [expr {$row_n + 2.3 + 0.8 * $index}]}
        above  {return [expr {$row_p + 2.8 + 0.8 * $index}]}
    }
}

foreach stub $stubs {
    lassign $stub channel net x y
    set ty [channel_track $channel $net]
    vwire m2 $x $y $ty 0.26
    v2 $x $ty
    dict lappend channel_x "$channel $net" $x
}
foreach tap $gate_taps {
    lassign $tap net x y1 y2
    set ty [channel_track middle $net]
    vwire m1 $x [expr {min($y1, $ty)}] [expr {max($y2, $ty)}] 0.29
    rect m1 $x [expr {$ty - 0.15}] [expr {$x + 0.6}] [expr {$ty + 0.15}]
    v12 [expr {$x + 0.6}] $ty
    dict lappend channel_x "middle $net" [expr {$x + 0.6}]
}

# ------------------------------------------------------------------
# Joins between channels
# ------------------------------------------------------------------
set join_x [dict create]
dict for {plate x} $plate_end {dict set join_x $plate $x}
dict set join_x vddf 275.0
set next_join [expr {$logic_x1 + 2.0}]
set outside {ca_out rst_mid vdd vss vddf}
set present [dict create]
dict for {key xs} $channel_x {
    lassign $key channel net
    dict lappend present $net $channel
}
dict for {net channels} $present {
    if {[llength $channels] < 2 && [lsearch $outside $net] < 0 && ![dict exists $join_x $net]} {continue}
    if {![dict exists $join_x $net]} {
        dict set join_x $net $next_join
        set next_join [expr {$next_join + 0.8}]
    }
}
set join_low [dict create]
dict for {key xs} $channel_x {
    lassign $key channel net
    set ty [channel_track $channel $net]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {[dict exists $join_x $net]} {
        set jx [dict get $join_x $net]
        set lo [expr {min($lo, $jx)}]
        set hi [expr {max($hi, $jx)}]
        v3 $jx $ty
        dict lappend join_y $net $ty
    }
    hwire m3 $ty [expr {$lo - 0.25}] [expr {$hi + 0.25}] 0.5
}

# Plates continue down to the array, the rest as listed below
set over_ring [expr {$mid + $ring_reach + 2.7}]
dict for {plate x} $plate_end {
    v3 $x $over_ring
    dict lappend join_y $plate $over_ring
}
set outside_y [dict create ca_out 71.0 rst_mid 72.0 vdd 73.0 vss 74.0]
set outside_x [dict create ca_out 306.0 rst_mid 307.0 vdd 308.0 vss 309.0]
dict for {net y} $outside_y {
    dict lappend join_y $net $y
}
dict lappend join_y vddf 200.0
dict for {net ys} $join_y {
    set x [dict get $join_x $net]
    vwire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.4
}
dict for {net y} $outside_y {
    set x [dict get $join_x $net]
    set ox [dict get $outside_x $net]
    v3 $x $y
    hwire m3 $y [expr {$x - 0.25}] [expr {$ox + 0.25}] 0.3
}

# ------------------------------------------------------------------------------
# Rf, reset resistor and the filtered plate supply
# ------------------------------------------------------------------------------
# Segment lengths are set so that the snakes extract at the schematic's L
# (1002 um and 110 um); a two-segment snake extracts 4 um short of its
# drawn segments.

set rf [kit_cell res_rf sky130_fd_pr__res_high_po_0p35 {w 0.35 l 50.095 nx 20 snake 1}]
set rf_x 321.0
place $top $rf $rf_x $mid
load $top
set rf_end_y [expr {$mid - 24.57}]
set rf_a [expr {$rf_x - 7.885}]
set rf_b [expr {$rf_x + 7.885}]
hwire m2 $ca_out_y [expr {[lindex $cf_left 0] - 0.5}] [expr {$rf_a + 0.13}] 0.5
vwire m2 $rf_a $ca_out_y $rf_end_y 0.26
v1 $rf_a $rf_end_y
mc $rf_a $rf_end_y

set r2 [kit_cell res_reset sky130_fd_pr__res_high_po_0p35 {w 0.35 l 30}]
set r2_x 335.0
place $top $r2 $r2_x $mid
load $top
set r2_end [expr {30.0 / 2.0 + 1.0}]

# sens to both resistors
hwire m4 $mid [expr {[amp_pin inn] - 0.3}] [expr {[lindex $cf_left 0] - 13.17}] 0.6
hwire m4 $mid [expr {[lindex $cf_right 1] + 13.17}] [expr {$r2_x + 0.3}] 0.6
foreach x [list $rf_b $r2_x] y [list $rf_end_y [expr {$mid + $r2_end}]] {
    vwire m4 $x $y $mid 0.6
    v123 $x $y
}
mc $rf_b $rf_end_y

# rst_mid and ca_out from the logic
set y 19.0
vwire m3 [dict get $outside_x rst_mid] $y [dict get $outside_y rst_mid] 0.4
v2 [dict get $outside_x rst_mid] $y
hwire m2 $y [dict get $outside_x rst_mid] $r2_x 0.3
v1 $r2_x [expr {$mid - $r2_end}]
vwire m2 $r2_x $y [expr {$mid - $r2_end}] 0.26
vwire m3 [dict get $outside_x ca_out] $ca_out_y [dict get $outside_y ca_out] 0.4
v2 [dict get $outside_x ca_out] $ca_out_y

# Resistor rings to vss
lassign [dict get $ring $rf] gx1
lassign [dict get $ring $r2] hx1
set y [expr {$mid + 5.0}]
foreach x [list [expr {$rf_x + $gx1}] [expr {$r2_x + $hx1}]] {
    mc $x $y
    v1 $x $y
}
hwire m2 $y [dict get $outside_x vss] [expr {$r2_x + $hx1}] 0.3
v2 [dict get $outside_x vss] $y

# Plate supply filter R3
set r3 [kit_cell res_vddf sky130_fd_pr__res_high_po_0p35 {w 0.35 l 57.015 nx 2 snake 1}]
set vdd_track [channel_track above vdd]
set r3_x 320.0
set r3_y [expr {$vdd_track + 26.735}]
place $top $r3 $r3_x $r3_y
load $top
set xs [dict get $channel_x "above vdd"]
hwire m3 $vdd_track [tcl::mathfunc::max {*}$xs [dict get $join_x vdd]] [expr {$r3_x - 0.415}] 0.5
v12 [expr {$r3_x - 0.415}] $vdd_track
mc [expr {$r3_x - 0.415}] $vdd_track
v123 [expr {$r3_x + 0.415}] $vdd_track
mc [expr {$r3_x + 0.415}] $vdd_track

# ------------------------------------------------------------------------------
# Plate supply decoupling
# ------------------------------------------------------------------------------
set decap_x0 128.0
set decap_mid 212.0
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$decap_x0 + $i * $cf_pitch_x}]
    foreach side {-1 1} {
        place $top $cf_unit $x [expr {$decap_mid + $side * $cf_pitch_y / 2.0}]
    }
    load $top
    rect m4 [expr {$x - 8.0}] [expr {$decap_mid - 1.1}] [expr {$x + 8.0}] [expr {$decap_mid + 1.1}]
    rect m3 [expr {$x - 5.0}] [expr {$decap_mid - 0.8}] [expr {$x + 5.0}] [expr {$decap_mid + 0.8}]
    if {$i < 7} {
        foreach side {-1 1} {
            set y [expr {$decap_mid + $side * $cf_pitch_y / 2.0}]
            rect m3 [expr {$x + 13.4}] [expr {$y - 5.0}] [expr {$x + $cf_pitch_x - 13.4}] [expr {$y + 5.0}]
        }
    }
}
set decap_right [expr {$decap_x0 + 7 * $cf_pitch_x + 13.43}]
hwire m4 $decap_mid [expr {$decap_x0 - 8.0}] [expr {$r3_x + 0.715}] 0.6
vwire m4 [expr {$r3_x + 0.415}] $vdd_track $decap_mid 0.6
vwire m4 [dict get $join_x vddf] 140.0 $decap_mid 0.4

# decoupling bottom plates, R3 ring and the logic's vss
set decap_low [expr {$decap_mid - $cf_pitch_y / 2.0 - 12.7}]
set x [dict get $join_x vss]
rect m3 [expr {$x - 0.5}] [expr {$decap_low - 2.0}] [expr {$x + 0.5}] $decap_low
v3 $x [expr {$decap_low - 1.5}]
vwire m4 $x [expr {$decap_low - 1.5}] 140.0 0.4
lassign [dict get $ring $r3] kx1 ky1 kx2 ky2
set y [expr {$r3_y + $ky2}]
mc $r3_x $y
v12 $r3_x $y
vwire m3 $r3_x $y [expr {$decap_low + 1.0}] 0.5

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------
set vss_rail -3.0
set vdd_rail -5.5
hwire m2 $vss_rail [expr {[amp_pin vss] - 0.8}] [expr {[dict get $outside_x vss] + 0.2}] 0.6
hwire m2 $vdd_rail [expr {[amp_pin vdd] - 0.8}] [expr {[dict get $outside_x vdd] + 0.2}] 0.6
v2 [amp_pin vss] $vss_rail
vwire m3 [amp_pin vdd] $vdd_rail -3.0 1.6
v2 [amp_pin vdd] $vdd_rail
foreach net {vdd vss} rail [list $vdd_rail $vss_rail] {
    set x [dict get $outside_x $net]
    vwire m3 $x $rail [dict get $outside_y $net] 0.4
    v2 $x $rail
}
set x [expr {$ring_left + $step_x / 2.0}]
v2 $x [expr {$mid - $ring_reach}]
vwire m2 $x $vss_rail [expr {$mid - $ring_reach}] 0.3

# sens reaches the op-amp's inverting input
vwire m3 [amp_pin inn] 0.0 $mid 0.4
v3 [amp_pin inn] $mid

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label_port vdd m2 200.0 $vdd_rail
label_port vss m2 200.0 $vss_rail
label_port sens m4 [expr {$rf_x + 4.0}] $mid
label_port ca_out m2 [expr {$ring_right + 3.0}] $ca_out_y
label_port amp_out m3 [amp_pin out] [row_y out_n]
label_port vcm_ca m3 [amp_pin inp] -3.0
label_port ib m3 [amp_pin ib] -3.0
label_port en m3 [amp_pin en] -3.0
foreach net {phi phib half trim5 trim4 trim3 trim2 trim1 trim0 ca_rst} {
    set xs [dict get $channel_x "middle $net"]
    label_port $net m3 [tcl::mathfunc::min {*}$xs] [channel_track middle $net]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load $top
select top cell
gds write $out_gds
puts "sam_ca: [magic::i2u [box width]] um x [magic::i2u [box height]] um"
if {![info exists keep_open]} {quit -noprompt}
