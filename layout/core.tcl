# pigeon-gray core layout: folder_q, folder_i, interpolation ring and delay resistors

# device sizes as in cells/core.spice; w is the total width over all fingers
array set size {
    tail     {w 90 l 2 ng 9}
    tail_offset {w 88.74 l 2 ng 9}
    source_q {w 580 l 1 ng 58}
    source_i {w 740 l 1 ng 74}
    load     {w 2 l 5.53}
    delay    {w 1 l 7.1}
    ring     {w 2}
}

# ring segments in order round the ring, XRQP_1 to XRPH7N_4
set ring_length {6.22 4.21 4.16 6.09 6.05 4.17 4.21 6.25 6.22 4.21 4.16 6.09 6.05 4.17 4.21 6.25}

# instance counts
set count(quad)   8   ;# instances a device, every quad
set count(offset) 10  ;# XQC1 and XQC2 instances (Nx) each, even
set count(comp)   10  ;# XQK1 and XQK2 instances (Nx) each, even
set count(slope)  10  ;# XQS1 and XQS2 instances (Nx) each, even
foreach kind {offset comp slope} {
    if {$count($kind) % 2} { error "the $kind HBTs are drawn in two rows, so their count must be even" }
}

# quads in threshold order: name, QA1 and QB1 collector, bases of QA1 QA2 QB1 QB2
set quads(q) {
    m5 OUTP  VINP  TAP1   VINP  TAP1
    m3 OUTN  VINP  TAP3   TAP9  VINN
    m1 OUTP  VINP  TAP5   TAP7  VINN
    p1 OUTN  VINP  TAP7   TAP5  VINN
    p3 OUTP  VINP  TAP9   TAP3  VINN
    p5 OUTN  TAP1  VINN   TAP1  VINN
}
set quads(i) {
    m6 OUTP  VINP  VREFN  VINP  VREFN
    m4 OUTN  VINP  TAP2   TAP10 VINN
    m2 OUTP  VINP  TAP4   TAP8  VINN
    z0 OUTN  VINP  TAP6   TAP6  VINN
    p2 OUTP  VINP  TAP8   TAP4  VINN
    p4 OUTN  VINP  TAP10  TAP2  VINN
    p6 OUTP  VREFN VINN   VREFN VINN
}

# pitches and clearances, um
set hbt_pitch    5.5
set res_pitch    3.4
set track_pitch  1.2
set trunk_pitch  3.0
set trunk_width  2.0
set strap_width  0.6

# kit cells and generated devices

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Diffusion vias cover 80% of the finger: at full cover the generator's M2 on
# the diffusion comes within 0.105 um of its own gate pad (M2.b).
set via_cover 0.8

proc mos_cell {type spec {outer 1}} {
    array set p $spec
    set finger [expr {round(200.0 * $p(w) / $p(ng)) / 200.0}]
    if {abs($finger * $p(ng) - $p(w)) > 1e-6} { error "w = $p(w) um is no whole number of 5 nm fingers" }
    set cover [expr {round($::via_cover * 100)}]
    magic::gencell_makecell sg13g2::$type w $finger l $p(l) nf $p(ng) m 1 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc $cover viadrn [expr {$outer ? $cover : 0}]
}

proc res_cell {w l} {
    magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 guard 0 bar 0
}

# label position of a generated cell, relative to its origin
proc label_at {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    set b [box values]
    list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
}

# diffusion columns of a multi-finger cell: x of the first, pitch, count
proc mos_columns {cell ng} {
    set x0 [lindex [label_at $cell D0] 0]
    set pitch [expr {[lindex [label_at $cell S1] 0] - $x0}]
    list $x0 $pitch [expr {$ng + 1}]
}

# The rows and tracks follow the full tail. The offset tails have shorter fingers and
# are placed with their gates on the same line, so their tracks stay on the fingers.
foreach kind {tail tail_offset} {
    set tail_cell($kind) [mos_cell sg13_lv_nmos $size($kind)]
    set tail_gate($kind) [lindex [label_at $tail_cell($kind) G] 1]
    lassign [mos_columns $tail_cell($kind) [dict get $size($kind) ng]] tail_x0 tail_step tail_columns
    if {[info exists tail_pitch] && $tail_pitch ne [list $tail_x0 $tail_step $tail_columns]} {
        error "the tail cells differ in their columns"
    }
    set tail_pitch [list $tail_x0 $tail_step $tail_columns]
}
set tail_cy [lindex [label_at $tail_cell(tail) D0] 1]
set tail_gy $tail_gate(tail)
set tail_half [expr {[dict get $size(tail) w] / [dict get $size(tail) ng] / 2.0}]

# XSP and XSN share one row of fingers, their drains alternating, so each
# source diffusion lies between an OUTP and an OUTN finger. The AVDD columns
# get no M2 of their own, which would run beside the drain's over the whole
# finger: a via stack at each AVDD track is enough.
foreach folder {q i} {
    set spec $size(source_$folder)
    dict set spec w [expr {2 * [dict get $spec w]}]
    dict set spec ng [expr {2 * [dict get $spec ng]}]
    set source_cell($folder) [mos_cell sg13_lv_pmos $spec 0]
    set source_col($folder) [mos_columns $source_cell($folder) [dict get $spec ng]]
}
set source_cy [lindex [label_at $source_cell(q) D0] 1]
set source_gy [lindex [label_at $source_cell(q) G] 1]
set source_half [expr {[dict get $size(source_q) w] / [dict get $size(source_q) ng] / 2.0}]

set load_cell   [res_cell [dict get $size(load) w] [dict get $size(load) l]]
set delay_cell  [res_cell [dict get $size(delay) w] [dict get $size(delay) l]]
foreach length [lsort -unique -real $ring_length] {
    set ring_cell($length) [res_cell [dict get $size(ring) w] $length]
}
set ring_dummy_length [lindex [lsort -real $ring_length] end]

cellname create core
load core
box values 0 0 0 0

# drawing helpers

proc snap {x} { expr {round($x * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# vias are painted last, so that no later metal overwrites them
set vias {}
proc via {layer x1 y1 x2 y2} {
    lappend ::vias [list $layer $x1 $y1 $x2 $y2]
}

proc pin {name layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}

proc place {cell x y {flip 0}} {
    if {$flip} {
        getcell $cell v child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    }
}

# A folder is drawn in its own frame: x as in the core, v outward from the ring.
# Q lies below the ring (sense -1), I above it (sense +1), so the two mirror.
proc fy {v} { expr {$::origin + $::sense * $v} }
proc frect {layer x1 v1 x2 v2} { rect $layer $x1 [fy $v1] $x2 [fy $v2] }
proc fvia {layer x1 v1 x2 v2} { via $layer $x1 [fy $v1] $x2 [fy $v2] }
proc fplace {cell x v outward} { place $cell $x [fy $v] [expr {($::sense > 0) != $outward}] }

# horizontal track: centre v, width
proc ftrack {layer x1 x2 v w} { frect $layer $x1 [expr {$v - $w / 2.0}] $x2 [expr {$v + $w / 2.0}] }

# vertical M4 strap from v1 to v2 with via3 onto the listed M3 tracks {v width}
proc fstrap {x v1 v2 landings} {
    set h [expr {$::strap_width / 2.0}]
    frect m4 [expr {$x - $h}] $v1 [expr {$x + $h}] $v2
    foreach t $landings {
        lassign $t v w
        fvia via3 [expr {$x - $h + 0.1}] [expr {$v - $w / 2.0 + 0.1}] [expr {$x + $h - 0.1}] [expr {$v + $w / 2.0 - 0.1}]
    }
}

# vertical M2 jumper from a point at v1 to an M3 track
proc fjumper {x v1 v2 w} {
    frect m2 [expr {$x - 0.2}] $v1 [expr {$x + 0.2}] $v2
    fvia via2 [expr {$x - 0.2}] [expr {$v2 - $w / 2.0 + 0.1}] [expr {$x + 0.2}] [expr {$v2 + $w / 2.0 - 0.1}]
}

# HBT pattern: device A or B at row r, column c of a common-centroid pair
proc pattern {r c} { expr {((($c + 1) / 2) + $r) % 2} }

# folder rows
#
# Frame of one folder, v outward from the ring (um): inner base channel, inner
# HBT row with its bases inward, collector channel, outer HBT row with its bases
# outward, outer base channel, two rows of tails, PMOS sources, tap buses.

set base_in  {VINP 1.1 SLOT 2.3 VINN 3.5}
set base_out {VINN 15.7 SLOT 16.9 VINP 18.1}
set row_v    {5.6 13.6}
set collector {OUTP 7.9 OUTN 11.3}
set base_w    0.6
set collector_w 0.6
set emitter_w 1.0
set hbt_reach 1.135

# Groups of one folder row. A group holds one or two pairs; a pair is n columns
# of devices A and B in the pattern above, sharing one emitter.
proc quad_groups {folder} {
    set groups {}
    foreach {name x base_a1 base_a2 base_b1 base_b2} $::quads($folder) {
        set y [expr {$x eq "OUTP" ? "OUTN" : "OUTP"}]
        set n $::count(quad)
        set pair_a [list n $n a [list $x $base_a1] b [list $y $base_a2] e e_a_$name]
        set pair_b [list n $n a [list $x $base_b1] b [list $y $base_b2] e e_b_$name]
        lappend groups [list name $name pairs [list $pair_a $pair_b]]
    }
    return $groups
}

proc folder_groups {folder} {
    set quad [quad_groups $folder]
    set half [expr {[llength $quad] / 2}]
    if {$folder eq "q"} {
        # offset current at the centre, XQC1 left and XQC2 right
        set n [expr {$::count(offset) / 2}]
        set middle {}
        foreach k {1 2} {
            set base [lindex {VINP VINN} [expr {$k - 1}]]
            set offset [list n $n a [list OUTN $base] b [list OUTN $base] e e_c$k tail tail_offset]
            lappend middle [list name c$k pairs [list $offset]]
        }
        return [concat [lrange $quad 0 [expr {$half - 1}]] $middle [lrange $quad $half end]]
    }
    # tail slope compensation either side of the quad at 0 mV, the end dummies' slope beyond it
    set n [expr {$::count(comp) / 2}]
    set k1 [list name k1 pairs [list [list n $n a {OUTN VINP} b {OUTN VINP} e e_k1]]]
    set k2 [list name k2 pairs [list [list n $n a {OUTP TAP6} b {OUTP TAP6} e e_k2]]]
    set n [expr {$::count(slope) / 2}]
    set s1 [list name s1 pairs [list [list n $n a {OUTN VINP} b {OUTN VINP} e e_s1]]]
    set s2 [list name s2 pairs [list [list n $n a {OUTP VINN} b {OUTP VINN} e e_s2]]]
    set middle [list $s1 $k1 [lindex $quad $half] $k2 $s2]
    return [concat [lrange $quad 0 [expr {$half - 1}]] $middle [lrange $quad [expr {$half + 1}] end]]
}

proc group_columns {group} {
    set n 0
    foreach pair [dict get $group pairs] { incr n [dict get $pair n] }
    return $n
}

proc folder_columns {folder} {
    set n 0
    foreach g [folder_groups $folder] { incr n [group_columns $g] }
    return $n
}

# x of column c (fractional columns fall between cells)
proc col_x {c} { snap [expr {$::row_x0 + ($c + 0.5) * $::hbt_pitch}] }

proc hbt {x v outward base_net collector_net} {
    global hbt_reach
    fplace npn13G2 $x $v $outward
    set sign [expr {$outward ? 1 : -1}]
    set vc [expr {$v + $sign * $hbt_reach}]
    set vb [expr {$v - $sign * $hbt_reach}]

    # collector toward the collector channel, offset by row so the two rows' straps pass
    set dx [expr {$outward ? -0.55 : 0.55}]
    set track [dict get $::collector $collector_net]
    fvia via1 [expr {$x + $dx - 0.3}] [expr {$vc - 0.1}] [expr {$x + $dx + 0.3}] [expr {$vc + 0.1}]
    frect m2 [expr {$x + $dx - 0.2}] [expr {$vc - 0.1}] [expr {$x + $dx + 0.2}] $track
    fvia via2 [expr {$x + $dx - 0.2}] [expr {$track - 0.2}] [expr {$x + $dx + 0.2}] [expr {$track + 0.2}]

    # base toward its own channel
    set channel [expr {$outward ? $::base_in : $::base_out}]
    set key [expr {$base_net in {VINP VINN} ? $base_net : "SLOT"}]
    set track [dict get $channel $key]
    fvia via1 [expr {$x - 0.3}] [expr {$vb - 0.1}] [expr {$x + 0.3}] [expr {$vb + 0.1}]
    frect m2 [expr {$x - 0.2}] [expr {$vb + 0.1 * $sign}] [expr {$x + 0.2}] $track
    fvia via2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]

    # emitter onto the row's emitter line
    fvia via2 [expr {$x - 0.4}] [expr {$v - 0.3}] [expr {$x + 0.4}] [expr {$v + 0.3}]
}

proc draw_folder {folder origin sense} {
    global hbt_pitch track_pitch base_w collector_w emitter_w
    global tail_cell tail_gate tail_x0 tail_step tail_columns tail_cy tail_gy tail_half
    global source_cy source_gy source_half
    set ::origin $origin
    set ::sense $sense
    set width [expr {[folder_columns $folder] * $hbt_pitch}]
    set ::row_x0 [expr {$::core_x - $width / 2.0}]
    set x0 $::row_x0
    set x1 [expr {$x0 + $width}]

    # tail rows: the first with its gate outward, the second mirrored, gates sharing NBIAS
    set tail_v0 20.0
    set t1 [snap [expr {$tail_v0 + 1.6 - ($tail_cy - $tail_half)}]]
    set t2 [expr {2 * ($t1 + $tail_gy) + 0.75 - $t1}]
    set nbias_v [expr {$t1 + $tail_gy + 0.375}]
    set span [expr {2 * $tail_half * $::via_cover - 0.06}]
    set step [expr {$span / 2.0}]
    set tw [expr {min(0.8, $step - 0.5)}]
    set c1 [expr {$t1 + $tail_cy - $span / 2.0}]
    foreach {k name} {0 VSS 1 E} {
        set tail_track(1,$name) [expr {$c1 + ($k + 0.5) * $step}]
        set tail_track(2,$name) [expr {2 * $nbias_v - $tail_track(1,$name)}]
    }
    set tail_v1 [expr {$t2 - $tail_cy + $tail_half + 1.6}]

    # sources: one row, gates outward onto PBIAS
    set source_v0 [expr {$tail_v1 + 1.4}]
    set s1 [snap [expr {$source_v0 + 2.4 - ($source_cy - $source_half)}]]
    set span [expr {2 * $source_half * $::via_cover - 0.06}]
    set step [expr {$span / 4.0}]
    set sw [expr {min(0.6, $step - 0.5)}]
    set c1 [expr {$s1 + $source_cy - $span / 2.0}]
    foreach {k name} {0 OUTP 1 AVDD1 2 AVDD2 3 OUTN} {
        set source_track($name) [expr {$c1 + ($k + 0.5) * $step}]
    }
    set pbias_v [expr {$s1 + $source_gy}]
    set source_v1 [expr {$pbias_v + 1.0}]
    set bus_v0 [expr {$source_v1 + 1.5}]

    # HBT rows
    set groups [folder_groups $folder]
    set c 0
    set straps {}
    set tail_units {}
    set taps {}
    set gi 0
    foreach group $groups {
        set gc0 $c
        set pi 0
        foreach pair [dict get $group pairs] {
            set n [dict get $pair n]
            set e [dict get $pair e]
            set slot ""
            foreach dev {a b} {
                set base [lindex [dict get $pair $dev] 1]
                if {$base ni {VINP VINN}} { set slot $base }
            }
            foreach r {0 1} {
                set v [lindex $::row_v $r]
                for {set k 0} {$k < $n} {incr k} {
                    set dev [expr {[pattern $r $k] ? "b" : "a"}]
                    lassign [dict get $pair $dev] cnet bnet
                    hbt [col_x [expr {$c + $k}]] $v [expr {$r == 0}] $bnet $cnet
                }
                ftrack m3 [expr {[col_x $c] - 1.0}] [expr {[col_x [expr {$c + $n - 1}]] + 1.0}] $v $emitter_w
            }
            if {$slot ne ""} {
                foreach ch [list $::base_in $::base_out] {
                    ftrack m3 [expr {[col_x $c] - 1.2}] [expr {[col_x [expr {$c + $n - 1}]] + 1.2}] [dict get $ch SLOT] $base_w
                }
            }
            set xc [col_x [expr {$c + ($n - 1) / 2.0}]]
            set off [expr {$n >= 4 ? $hbt_pitch : 1.4}]
            set xs [expr {$pi == 0 ? $xc - $off : $xc + $off}]
            lappend straps [list $xc emitter $e [expr {$pi + 1}]]
            if {$slot ne ""} {
                lappend straps [list $xs tap $slot]
                if {$slot ni $taps} { lappend taps $slot }
            }
            set kind [expr {[dict exists $pair tail] ? [dict get $pair tail] : "tail"}]
            lappend tail_units [list $gi $e [expr {$pi + 1}] $kind]
            incr c $n
            incr pi
        }
        set gcols [expr {$c - $gc0}]
        set group_x($gi) [list [col_x [expr {$gc0 - 0.5}]] [col_x [expr {$c - 0.5}]]]
        if {$gcols >= 8} {
            set xm [col_x [expr {$gc0 + ($gcols - 1) / 2.0}]]
            lappend straps [list [expr {$xm - $hbt_pitch}] output OUTP]
            lappend straps [list [expr {$xm + $hbt_pitch}] output OUTN]
        }
        incr gi
    }

    # base and collector channels run the whole row, VINP and VINN on to their trunks
    foreach ch [list $::base_in $::base_out] {
        foreach net {VINP VINN} {
            ftrack m3 $::trunk_x($net) [expr {$x1 + 1.0}] [dict get $ch $net] $base_w
            lappend ::trunk_taps($net) [list [fy [dict get $ch $net]] $base_w]
        }
    }
    foreach net {OUTP OUTN} {
        ftrack m3 [expr {$x0 - 1.0}] [expr {$x1 + 1.0}] [dict get $::collector $net] $collector_w
    }

    # tails centred under their groups, the first pair's in the first row, tracks
    # 0.41 um past the outer columns
    set tail_reach [expr {0.41 - $tail_x0}]
    set track_span [dict create]
    set track_row [dict create]
    foreach u $tail_units {
        lassign $u gi e r kind
        lassign $group_x($gi) gx0 gx1
        if {2 * $tail_reach > $gx1 - $gx0} {
            error "a tail needs [expr {2 * $tail_reach}] um, group $gi is [expr {$gx1 - $gx0}] um wide"
        }
        set x [snap [expr {($gx0 + $gx1) / 2.0}]]
        set sign [expr {$r == 1 ? 1 : -1}]
        set v [expr {$r == 1 ? $t1 : $t2}]
        fplace $tail_cell($kind) $x [expr {$v + $sign * ($tail_gy - $tail_gate($kind))}] [expr {$r == 1}]
        for {set k 0} {$k < $tail_columns} {incr k} {
            set cx [expr {$x + $tail_x0 + $k * $tail_step}]
            set tv $tail_track($r,[expr {$k % 2 ? "VSS" : "E"}])
            fvia via2 [expr {$cx - 0.11}] [expr {$tv - $tw / 2.0 + 0.05}] [expr {$cx + 0.11}] [expr {$tv + $tw / 2.0 - 0.05}]
        }
        set gy [expr {$v + $sign * $tail_gy}]
        fvia via2 [expr {$x + $tail_x0 + 0.25}] [expr {$gy - 0.11}] [expr {$x - $tail_x0 - 0.25}] [expr {$gy + 0.11}]
        dict lappend track_span $e [expr {$x - $tail_reach}] [expr {$x + $tail_reach}]
        dict set track_row $e $r
    }
    foreach s $straps {
        if {[lindex $s 1] eq "emitter"} {
            dict lappend track_span [lindex $s 2] [expr {[lindex $s 0] - 0.6}] [expr {[lindex $s 0] + 0.6}]
        }
    }
    dict for {e xs} $track_span {
        set xs [lsort -real $xs]
        ftrack m3 [lindex $xs 0] [lindex $xs end] $tail_track([dict get $track_row $e],E) $tw
    }
    foreach r {1 2} {
        ftrack m3 $::trunk_x(VSS) [expr {$x1 + 1.0}] $tail_track($r,VSS) $tw
        lappend ::trunk_taps(VSS) [list [fy $tail_track($r,VSS)] $tw]
    }
    ftrack m3 $::trunk_x(NBIAS) [expr {$x1 + 1.0}] $nbias_v 1.2
    lappend ::trunk_taps(NBIAS) [list [fy $nbias_v] 1.2]

    # substrate ties either side of the tails, tied to VSS at both ends
    foreach v [list [expr {$tail_v0 + 0.4}] [expr {$tail_v1 - 0.4}]] {
        frect psd [expr {$x0 - 0.4}] [expr {$v - 0.4}] [expr {$x1 + 0.4}] [expr {$v + 0.4}]
        frect psc [expr {$x0 - 0.2}] [expr {$v - 0.2}] [expr {$x1 + 0.2}] [expr {$v + 0.2}]
        frect m1 [expr {$x0 - 0.4}] [expr {$v - 0.4}] [expr {$x1 + 0.4}] [expr {$v + 0.4}]
        foreach x [list [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]] {
            fvia via1 [expr {$x - 0.2}] [expr {$v - 0.3}] [expr {$x + 0.2}] [expr {$v + 0.3}]
            set r [expr {$v < $nbias_v ? 1 : 2}]
            fjumper $x $v $tail_track($r,VSS) $tw
        }
    }

    # PMOS sources, one cell at the centre, drains OUTP and OUTN in turn
    lassign $::source_col($folder) col_x0 col_step columns
    set x [snap $::core_x]
    fplace $::source_cell($folder) $x $s1 1
    for {set k 0} {$k < $columns} {incr k} {
        set cx [expr {$x + $col_x0 + $k * $col_step}]
        if {$k % 2} {
            set tv $source_track([expr {$k % 4 == 1 ? "OUTP" : "OUTN"}])
            fvia via2 [expr {$cx - 0.11}] [expr {$tv - $sw / 2.0 + 0.05}] [expr {$cx + 0.11}] [expr {$tv + $sw / 2.0 - 0.05}]
            continue
        }
        foreach t {AVDD1 AVDD2} {
            set tv $source_track($t)
            set sign [expr {$t eq "AVDD1" ? -1 : 1}]
            set edge [expr {$tv + $sign * $sw / 2.0}]
            fvia via1 [expr {$cx - 0.11}] $edge [expr {$cx + 0.11}] [expr {$edge + $sign * 0.3}]
            frect m2 [expr {$cx - 0.11}] [expr {$edge + $sign * 0.3}] [expr {$cx + 0.11}] [expr {$tv - $sign * ($sw / 2.0 - 0.05)}]
            fvia via2 [expr {$cx - 0.11}] [expr {$tv - $sw / 2.0 + 0.05}] [expr {$cx + 0.11}] [expr {$tv + $sw / 2.0 - 0.05}]
        }
    }
    set first [expr {$x + $col_x0}]
    set last [expr {$x - $col_x0}]
    fvia via2 [expr {$first + 0.3}] [expr {$pbias_v - 0.11}] [expr {$last - 0.3}] [expr {$pbias_v + 0.11}]

    # The cell is narrower than the quads, whose output straps can miss it, so the
    # row has straps of its own at both ends.
    foreach {net dx} {OUTP 1.2 OUTN 2.4} {
        lappend straps [list [expr {$first - $dx}] output $net] [list [expr {$last + $dx}] output $net]
    }
    set sx0 [expr {$first - 3.6}]
    set sx1 [expr {$last + 3.6}]
    foreach t {AVDD1 AVDD2} {
        ftrack m3 $::trunk_x(AVDD) [expr {$x1 + 1.0}] $source_track($t) $sw
        lappend ::trunk_taps(AVDD) [list [fy $source_track($t)] $sw]
    }
    foreach t {OUTP OUTN} {
        ftrack m3 $sx0 $sx1 $source_track($t) $sw
    }
    ftrack m3 $::trunk_x(PBIAS) [expr {$x1 + 1.0}] $pbias_v 0.8
    lappend ::trunk_taps(PBIAS) [list [fy $pbias_v] 0.8]

    # n-well with its tie along the inner edge, tied to AVDD at both ends
    set tie_v [expr {$source_v0 + 0.9}]
    frect nwell [expr {$sx0 - 1.0}] [expr {$source_v0}] [expr {$sx1 + 1.0}] [expr {$source_v1}]
    frect nsd [expr {$sx0 - 0.4}] [expr {$tie_v - 0.4}] [expr {$sx1 + 0.4}] [expr {$tie_v + 0.4}]
    frect nsc [expr {$sx0 - 0.2}] [expr {$tie_v - 0.2}] [expr {$sx1 + 0.2}] [expr {$tie_v + 0.2}]
    frect m1 [expr {$sx0 - 0.4}] [expr {$tie_v - 0.4}] [expr {$sx1 + 0.4}] [expr {$tie_v + 0.4}]
    foreach x [list [expr {$sx0 + 0.2}] [expr {$sx1 - 0.2}]] {
        fvia via1 [expr {$x - 0.2}] [expr {$tie_v - 0.3}] [expr {$x + 0.2}] [expr {$tie_v + 0.3}]
        fjumper $x $tie_v $source_track(AVDD1) $sw
    }

    # tap buses beyond the sources, pins at the left edge
    set k 0
    foreach tap $taps {
        set bus_v($tap) [expr {$bus_v0 + $k * $track_pitch}]
        set xs {}
        foreach s $straps {
            if {[lindex $s 1] eq "tap" && [lindex $s 2] eq $tap} { lappend xs [lindex $s 0] }
        }
        set xs [lsort -real $xs]
        ftrack m3 $::edge_x [expr {[lindex $xs end] + 1.0}] $bus_v($tap) 0.6
        pin $tap m3 $::edge_x [fy [expr {$bus_v($tap) - 0.3}]] [expr {$::edge_x + 1.0}] [fy [expr {$bus_v($tap) + 0.3}]]
        incr k
    }
    set ::folder_end($folder) [expr {$bus_v0 + $k * $track_pitch}]

    # straps on M4
    set xs [lsort -real [lmap s $straps {lindex $s 0}]]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < $::strap_width + 0.4} { error "straps at $left and $right um are too close" }
    }
    # The band can lie right of a narrower row, so the last output strap of each net
    # goes down to the band as well.
    set band_bus [dict get $::band_bus $folder]
    foreach s $straps {
        lassign $s x kind net
        if {$kind eq "output" && (![info exists last_output($net)] || $x > $last_output($net))} {
            set last_output($net) $x
        }
    }
    foreach s $straps {
        lassign $s x kind net
        switch $kind {
            emitter {
                set tv $tail_track([lindex $s 3],E)
                fstrap $x [expr {[lindex $::row_v 0] - 0.5}] [expr {$tv + $tw / 2.0}] \
                    [list [list [lindex $::row_v 0] $emitter_w] [list [lindex $::row_v 1] $emitter_w] [list $tv $tw]]
            }
            tap {
                fstrap $x [expr {[dict get $::base_in SLOT] - 0.3}] [expr {$bus_v($net) + 0.3}] \
                    [list [list [dict get $::base_in SLOT] $base_w] [list [dict get $::base_out SLOT] $base_w] \
                          [list $bus_v($net) 0.6]]
            }
            output {
                set vc [dict get $::collector $net]
                set landings [list [list $vc $collector_w]]
                set v1 [expr {$vc - $collector_w / 2.0}]
                set v2 [expr {$vc + $collector_w / 2.0}]
                if {$x > $sx0 + 1.0 && $x < $sx1 - 1.0} {
                    set v2 [expr {$source_track($net) + $sw / 2.0}]
                    lappend landings [list $source_track($net) $sw]
                }
                if {$x > $::band_x0 || $x == $last_output($net)} {
                    set vb [dict get $band_bus $net]
                    set v1 [expr {$vb - 0.3}]
                    lappend landings [list $vb 0.6]
                    lappend ::band_straps($folder) $x
                }
                if {[llength $landings] > 1} { fstrap $x $v1 $v2 $landings }
            }
        }
    }
}

# floorplan
#
# The middle band holds the loads, the ring and the delay resistors on
# horizontal M3 tracks; the I folder lies above it and the Q folder below.

set core_x 0.0
set width_max [expr {max([folder_columns q], [folder_columns i]) * $hbt_pitch}]
set right_x [expr {$core_x + $width_max / 2.0 + 4.0}]
set trunk_nets {AVDD VSS PBIAS NBIAS VCM VINP VINN}
set edge_x [expr {$core_x - $width_max / 2.0 - 4.0 - [llength $trunk_nets] * $trunk_pitch}]
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$edge_x + 0.5 + $k * $trunk_pitch}]
    set trunk_taps($net) {}
    incr k
}

# band tracks from the bottom (Q side) up
set below {QP VCM_BOT QN PH7N PH5N PH3N PH1N PH7P PH5P PH3P PH1P IND IPD}
set above {QPD QND PH2P PH6P PH2N PH6N QP_RING QN_RING IN VCM_TOP IP}
set load_length [dict get $size(load) l]
set res_half [expr {$load_length / 2.0 + 1.2}]
set y 0.6
foreach t $below {
    set band_y($t) $y
    set y [expr {$y + $track_pitch}]
}
set row_y [expr {$y + $res_half}]
set y [expr {$row_y + $res_half + 0.6}]
foreach t $above {
    set band_y($t) $y
    set y [expr {$y + $track_pitch}]
}
set band_top [expr {$y - 0.6}]

# folder origins: v = 0 at the band's edges, the buses at v < 0
set q_origin -0.6
set i_origin [expr {$band_top + 0.6}]
set band_bus [dict create \
    q [dict create OUTP [expr {$q_origin - $band_y(QP)}] OUTN [expr {$q_origin - $band_y(QN)}]] \
    i [dict create OUTP [expr {$band_y(IP) - $i_origin}] OUTN [expr {$band_y(IN) - $i_origin}]]]

# band resistors: loads, ring and delay resistors in arrays with a dummy at each end
set x [expr {$right_x - 6.0}]
# arrays of the band, left to right, each device as its top and bottom net
set delay_array {{VCM_TOP VCM_BOT} {QPD QP} {QND QN} {IN IND} {IP IPD} {VCM_TOP VCM_BOT}}
set load_array  {{VCM_TOP VCM_BOT} {VCM_TOP QP} {VCM_TOP QN} {IN VCM_BOT} {IP VCM_BOT} {VCM_TOP VCM_BOT}}
set ring_top    {QP_RING PH2P PH2P IN IN PH6P PH6P QN_RING QN_RING PH2N PH2N IP IP PH6N PH6N QP_RING}
set ring_bottom {PH1P PH1P PH3P PH3P PH5P PH5P PH7P PH7P PH1N PH1N PH3N PH3N PH5N PH5N PH7N PH7N}

proc band_track {name x1 x2 {w 0.6}} {
    rect m3 $x1 [expr {$::band_y($name) - $w / 2.0}] $x2 [expr {$::band_y($name) + $w / 2.0}]
}

# a resistor between the tracks named for its top and bottom heads
proc resistor {cell x length top bottom} {
    global row_y band_y
    place $cell $x $row_y
    set head [expr {$length / 2.0 + 0.24}]
    foreach {net y} [list $top [expr {$row_y + $head}] $bottom [expr {$row_y - $head}]] {
        set ty $band_y($net)
        rect m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ty
        via via2 [expr {$x - 0.3}] [expr {$ty - 0.2}] [expr {$x + 0.3}] [expr {$ty + 0.2}]
        lappend ::res_x($net) $x
    }
}

# one array placed right to left from x, which is left one pitch past its last device
proc resistor_array {cell length array} {
    foreach nets [lreverse $array] {
        resistor $cell $::x $length {*}$nets
        set ::x [expr {$::x - $::res_pitch}]
    }
}

resistor_array $delay_cell [dict get $size(delay) l] $delay_array
set x [expr {$x - $res_pitch}]
resistor $ring_cell($ring_dummy_length) $x $ring_dummy_length VCM_TOP VCM_BOT
for {set k 15} {$k >= 0} {incr k -1} {
    set x [expr {$x - $res_pitch}]
    set length [lindex $ring_length $k]
    resistor $ring_cell($length) $x $length [lindex $ring_top $k] [lindex $ring_bottom $k]
}
set x [expr {$x - $res_pitch}]
resistor $ring_cell($ring_dummy_length) $x $ring_dummy_length VCM_TOP VCM_BOT
set x [expr {$x - 2 * $res_pitch}]
resistor_array $load_cell $load_length $load_array

set band_x0 [expr {[lindex [lsort -real [concat {*}[lmap {k v} [array get res_x] {set v}]]] 0] - 2.0}]
set band_straps(q) {}
set band_straps(i) {}

draw_folder q $q_origin -1
draw_folder i $i_origin 1

# dummies: heads joined over the body as well, so netgen sees them shorted
foreach dx $res_x(VCM_TOP) {
    if {$dx in $res_x(VCM_BOT)} {
        rect m2 [expr {$dx - 0.3}] $band_y(VCM_BOT) [expr {$dx + 0.3}] $band_y(VCM_TOP)
    }
}

# band tracks: output buses from their first strap, VCM to its trunk, the rest to the right edge
foreach {net folder} {QP q QN q IN i IP i} {
    set x [lindex [lsort -real $band_straps($folder)] 0]
    if {$x eq ""} { error "no output strap of folder $folder reaches the band" }
    band_track $net [expr {min($x - 1.0, $band_x0)}] $right_x
    pin $net m3 [expr {$right_x - 1.0}] [expr {$band_y($net) - 0.3}] $right_x [expr {$band_y($net) + 0.3}]
}
foreach net {VCM_BOT VCM_TOP} {
    band_track $net $trunk_x(VCM) [expr {[lindex [lsort -real $res_x($net)] end] + 1.0}]
    lappend trunk_taps(VCM) [list $band_y($net) 0.6]
}
foreach net {PH1P PH2P PH3P PH5P PH6P PH7P PH1N PH2N PH3N PH5N PH6N PH7N QPD QND IPD IND} {
    band_track $net [expr {[lindex [lsort -real $res_x($net)] 0] - 0.6}] $right_x
    pin $net m3 [expr {$right_x - 1.0}] [expr {$band_y($net) - 0.3}] $right_x [expr {$band_y($net) + 0.3}]
}

# ring's Q taps above the resistors, down to the Q buses on M4
foreach {net bus} {QP_RING QP QN_RING QN} {
    set xs [lsort -real $res_x($net)]
    set x [expr {[lindex $xs end] + 1.2}]
    band_track $net [expr {[lindex $xs 0] - 0.6}] [expr {$x + 0.6}]
    rect m4 [expr {$x - 0.4}] $band_y($bus) [expr {$x + 0.4}] $band_y($net)
    foreach y [list $band_y($bus) $band_y($net)] {
        via via3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
}

# trunks on M4 at the left edge, pins at their lower ends
set y0 [expr {$q_origin - $folder_end(q)}]
set y1 [expr {$i_origin + $folder_end(i)}]
foreach net $trunk_nets {
    set x $trunk_x($net)
    rect m4 $x $y0 [expr {$x + $trunk_width}] $y1
    foreach t $trunk_taps($net) {
        lassign $t y w
        via via3 [expr {$x + 0.2}] [expr {$y - $w / 2.0 + 0.1}] [expr {$x + $trunk_width - 0.2}] [expr {$y + $w / 2.0 - 0.1}]
    }
    pin $net m4 $x $y0 [expr {$x + $trunk_width}] [expr {$y0 + 2.0}]
}

foreach v $vias {
    lassign $v layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# GDS, with the EXTBlock (111/0) that Magic leaves out of rppd: the pSD box of each
# resistor cell is copied, which is how the kit's own rppd PCell draws it
file mkdir build/layout
gds write build/layout/core.magic.gds
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import klayout.db as db
layout = db.Layout()
layout.read("build/layout/core.magic.gds")
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.shapes(psd))
layout.write("build/layout/core.gds")
}
quit -noprompt
