# eq_core layout: the equalizing stage drawn with the kit's device generators, wired by hand.
# Run from the project's root (make layout); writes build/layout/eq_core.gds.
# Floorplan, bottom to top: tail row; input pair; isolated degeneration device between R_fix
# and its body resistor; loads and sensing resistors. The rows are mirror-symmetric about one
# vertical axis; the two C_s halves sit side by side over the tail row and the pair, one on
# each side of that axis. Each net has a vertical metal3 spine on the right, reached by metal2
# tracks (devices) and metal4 (C_s); VSS spines shield VDD and the differential pairs of spines.

set out build/layout/eq_core.gds
# EQ_PARTS draws a subset while debugging: tail mdeg pair res caps
set parts {tail mdeg pair res caps}
if {[info exists ::env(EQ_PARTS)]} {set parts $::env(EQ_PARTS)}
proc part {p} {global parts; return [expr {[lsearch $parts $p] >= 0}]}

cellname rename (UNNAMED) eq_core
# geometry (microns in, Magic's 5 nm units out), vias, res, mim and the GDS-and-DRC tail
source layout/common.tcl

# space between neighbouring devices' guard rings
set gap 0.6
# the tail row's axis of symmetry (its width: 4 x 2.62 + 4 x 5.58 + 7 gaps); the isolated
# device and the two C_s halves are centred on it
set row_mid [expr {(4 * 2.62 + 4 * 5.58 + 7 * $gap) / 2.0}]
set ymin -1.0
set ymax 60.0

# C_s halves: 16.2 x 29.9 um MIMs side by side, centred on row_mid, metal3 plates 1.34 um apart
set cw 16.2
set cl 29.9
set pitch [expr {$cw + 1.86 + 1.34}]
set cx0 [expr {$row_mid - ($pitch + $cw + 1.86) / 2.0}]

# ---- spines: one vertical metal3 line a net, right of the devices ----
# VDD between two VSS spines (the first shields it from CS2's plate), and each differential
# pair of spines between two VSS spines (VSS_0.. are shields, joined to VSS on metal4 at the top)
set nets {VSS VDD VSS_0 vtail vcmfb vslope vbody vsrc vcm_s VSS_1 srcp srcn VSS_2 inp inn VSS_3 outp outn VSS_4}
# first spine 1.34 um clear of CS2's MIM (capm.11), pitch 0.8 um
set spine_x0 38.0
set i 0
foreach n $nets {set SX($n) [expr {$spine_x0 + 0.8 * $i}]; incr i}
set stubs {}
# a metal2 track from x1 to the net's spine at height y (checked for overlaps at the end)
proc track {net x1 y} {
    global SX stubs
    R m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$SX($net) + 0.2}] [expr {$y + 0.2}]
    v2 $SX($net) $y
    lappend stubs [list $net $y [expr {$x1 - 0.2}] [expr {$SX($net) + 0.2}]]
}

# ---- nfet: generator cell plus its wiring to the row's tracks ----
# stripe pitch and gate-contact half-width by gate length (the generator's geometry)
array set PITCH {0.15 0.48 0.45 0.74}
array set PADHW {0.15 0.145 0.45 0.205}
# Guard ring's left edge at x, centre height yc; even stripes -> s, odd -> d, gate -> g;
# the guard ring gets metal1 on one side and a via to track TY(ring). flip = 1 mirrors the
# cell left to right (for the right half of a mirror-symmetric row): its gate jumper and ring
# via then sit on its left and right. Returns the right edge.
proc mos {name w l nf x yc g d s {flip 0}} {
    global PITCH PADHW TY
    # the generator's w is one finger's width; the schematic's W is the total
    set wf [expr {double($w) / $nf}]
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    set pt $PITCH($l)
    set hw [expr {$nf * $pt / 2.0 + 0.57}]
    set hh [expr {$wf / 2.0 + 0.785}]
    gen nfet_01v8 $name $p $x [expr {$yc - $hh}] $flip
    set xc [expr {$x + $hw}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc + ($k - $nf / 2.0) * $pt}]
        set net [expr {$k % 2 ? $d : $s}]
        v1 $sx [expr {$yc + $TY($net)}]
    }
    # gates: metal1 bars over the top and bottom gate contacts, joined by a jumper at one side
    v1 [gate_bars $xc $yc $nf $pt [expr {$wf / 2.0 + 0.275}] $flip 0.185 $PADHW($l)] [expr {$yc + $TY($g)}]
    v1 [expr {$flip ? $x + 2.0 * $hw : $x}] [expr {$yc + $TY(ring)}]
    return [expr {$x + 2.0 * $hw}]
}

# metal4 path through the points, then on to the net's spine with a via3
proc m4route {net pts} {
    global SX
    set prev {}
    foreach {x y} $pts {
        if {$prev ne {}} {
            lassign $prev px py
            R m4 [expr {min($px,$x) - 0.2}] [expr {min($py,$y) - 0.2}] [expr {max($px,$x) + 0.2}] [expr {max($py,$y) + 0.2}]
        }
        set prev [list $x $y]
    }
    R m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$SX($net) + 0.2}] [expr {$y + 0.2}]
    v3 $SX($net) $y
}

# ================= tail row =================
# Common centroid C1 M1 M2 C2 C2 M2 M1 C1 (M: mirrored tails MTM, C: CMFB-trimmed MTC),
# each device in two halves, the right half of the row drawn flipped; sources and guard rings
# on VSS.
if {[part tail]} {
    set yt 8.0
    array unset TY
    # tracks: each source between VSS and a bias line
    array set TY {vtail 2.0 srcp 1.0 VSS 0.0 ring 0.0 srcn -1.0 vcmfb -2.0}
    set x 0.0
    foreach {nm w nf g d f} {
        MTC1a 24 2 vcmfb srcp 0  MTM1a 78 6 vtail srcp 0  MTM2a 78 6 vtail srcn 0  MTC2a 24 2 vcmfb srcn 0
        MTC2b 24 2 vcmfb srcn 1  MTM2b 78 6 vtail srcn 1  MTM1b 78 6 vtail srcp 1  MTC1b 24 2 vcmfb srcp 1} {
        set x [expr {[mos $nm $w 0.45 $nf $x $yt $g $d VSS $f] + $gap}]
    }
    foreach n {srcp srcn VSS vtail vcmfb} {track $n 0.0 [expr {$yt + $TY($n)}]}
}

# ================= isolated degeneration device =================
# MDEG in a deep n-well tied to VDD, as two mirrored halves (nf=4 each, the outer stripes of
# one on srcp, of the other on srcn; the right half drawn flipped); their guard rings tap the
# isolated p-well (vbody). Around them an n-well ring (0.6 um outside and 1.2 um inside the
# deep n-well's edge) with an n-tap strip. Tracks are mirror-symmetric about vslope:
# VDD vbody srcp vslope srcn vbody VDD.
if {[part mdeg]} {
    set ym 38.5
    set xm $row_mid
    array unset TY
    array set TY {VDD 2.4 vbody 1.6 ring 1.6 srcp 0.8 vslope 0.0 srcn -0.8}
    set hw4 [expr {4 * 0.48 / 2.0 + 0.57}]
    set hwm [expr {2 * $hw4 + $gap / 2.0}]
    set hhm [expr {4.0 / 2.0 + 0.785}]
    set xa [expr {$xm - $hwm}]
    set xb [expr {[mos MDEGa 16 0.15 4 $xa $ym vslope srcn srcp] + $gap}]
    mos MDEGb 16 0.15 4 $xb $ym vslope srcp srcn 1
    foreach xr [list $xa [expr {$xb + 2 * $hw4}]] {v1 $xr [expr {$ym - 1.6}]}
    set nwi_x [expr {$hwm + 0.085 + 1.2}]
    set nwi_y [expr {$hhm + 0.085 + 1.2}]
    set dnw_x [expr {$nwi_x + 1.2}]
    set dnw_y [expr {$nwi_y + 1.2}]
    set nwo_x [expr {$dnw_x + 0.6}]
    set nwo_y [expr {$dnw_y + 0.6}]
    R dnwell [expr {$xm - $dnw_x}] [expr {$ym - $dnw_y}] [expr {$xm + $dnw_x}] [expr {$ym + $dnw_y}]
    R nwell [expr {$xm - $nwo_x}] [expr {$ym - $nwo_y}] [expr {$xm - $nwi_x}] [expr {$ym + $nwo_y}]
    R nwell [expr {$xm + $nwi_x}] [expr {$ym - $nwo_y}] [expr {$xm + $nwo_x}] [expr {$ym + $nwo_y}]
    R nwell [expr {$xm - $nwo_x}] [expr {$ym - $nwo_y}] [expr {$xm + $nwo_x}] [expr {$ym - $nwi_y}]
    R nwell [expr {$xm - $nwo_x}] [expr {$ym + $nwi_y}] [expr {$xm + $nwo_x}] [expr {$ym + $nwo_y}]
    # n-tap strip in the ring's right side: layers first, contacts last
    set tx [expr {$xm + ($nwi_x + $nwo_x) / 2.0}]
    R nsd [expr {$tx - 0.275}] [expr {$ym - 3.0}] [expr {$tx + 0.275}] [expr {$ym + 3.0}]
    R li  [expr {$tx - 0.145}] [expr {$ym - 2.88}] [expr {$tx + 0.145}] [expr {$ym + 2.88}]
    R m1  [expr {$tx - 0.15}] [expr {$ym - 2.76}] [expr {$tx + 0.15}] [expr {$ym + 2.76}]
    R nsc [expr {$tx - 0.085}] [expr {$ym - 2.8}] [expr {$tx + 0.085}] [expr {$ym + 2.8}]
    R mcon [expr {$tx - 0.085}] [expr {$ym - 2.7}] [expr {$tx + 0.085}] [expr {$ym + 2.7}]
    set xl [expr {$xm - $hwm}]
    set rfw [expr {2.85 + 1.13}]
    foreach n {vslope vbody} {track $n $xl [expr {$ym + $TY($n)}]}
    foreach n {srcp srcn} {track $n [expr {$xm - $nwo_x - 2.0 - $rfw / 2.0}] [expr {$ym + $TY($n)}]}
    track vbody $xl [expr {$ym - 1.6}]
    foreach y {2.4 -2.4} {
        v1 $tx [expr {$ym + $y}]
        track VDD $tx [expr {$ym + $y}]
    }
    # RFIX left of the well (the mirror of RBODY's place): top end down to the srcp track,
    # bottom end up to the srcn track
    lassign [res RFIX 2.85 5.0 [expr {$xm - $nwo_x - 2.0 - $rfw}] [expr {$ym - 5.145}]] fx ft fb
    R m1 [expr {$fx - 0.125}] [expr {$ym + $TY(srcp)}] [expr {$fx + 0.125}] $ft
    v1 $fx [expr {$ym + $TY(srcp)}]
    R m1 [expr {$fx - 0.125}] $fb [expr {$fx + 0.125}] [expr {$ym + $TY(srcn)}]
    v1 $fx [expr {$ym + $TY(srcn)}]
    # RBODY, the 10 kOhm body resistor beside the well: vbody (top) to VSS (bottom)
    lassign [res RBODY 0.35 9.29 [expr {$xm + $nwo_x + 2.0}] [expr {$ym - 7.29}]] rx rt rbm
    v1 $rx $rt
    track vbody $rx $rt
    v1 $rx $rbm
    track VSS $rx $rbm
}

# ================= input pair =================
# Common centroid: dummy, M1 M2 M2 M1, dummy (M1 and M2 each in two halves of nf=4, the
# right half of the row drawn flipped); the dummies' gate, source and drain are on VSS.
if {[part pair]} {
    set yp 21.6
    array unset TY
    # tracks mirror-symmetric about VSS: outp inp srcp VSS srcn inn outn
    array set TY {outp 2.4 inp 1.6 srcp 0.8 VSS 0.0 ring 0.0 srcn -0.8 inn -1.6 outn -2.4}
    set x [expr {$row_mid - (2 * 1.62 + 4 * 3.06 + 5 * $gap) / 2.0}]
    set xp0 $x
    foreach {nm w nf g d s f} {
        DUM1 6 1 VSS VSS VSS 0  M1a 24 4 inp outn srcp 0  M2a 24 4 inn outp srcn 0
        M2b 24 4 inn outp srcn 1  M1b 24 4 inp outn srcp 1  DUM2 6 1 VSS VSS VSS 1} {
        set x [expr {[mos $nm $w 0.15 $nf $x $yp $g $d $s $f] + $gap}]
    }
    # the tracks leave the row to the right under CS2's plate (srcp); they start as far to the
    # left, under CS1's plate (srcn), so that both plates see the same length of each
    foreach n {outn outp inp inn srcp srcn VSS} {track $n $cx0 [expr {$yp + $TY($n)}]}
}

# ================= resistor row =================
# Mirror-symmetric about row_mid: RV1 RS1 RL1 | RL2 RS2 RV2. Each end rises on metal1 to its
# net's metal2 level (below the row for the bottom ends, above it for the top ends). Every
# level starts at the row's left end, so that each level crosses the same risers.
if {[part res]} {
    set yr0 51.6
    set wres [expr {2 * (1.48 + 1.82 + 6.86) + 5 * $gap}]
    set x [expr {$row_mid - $wres / 2.0}]
    set ends {}
    foreach {nm w l top bot} {
        RV1 0.35 19.57 srcp vsrc   RS1 0.69 24.91 outp vcm_s   RL1 5.73 6.81 outn VDD
        RL2 5.73 6.81 outp VDD     RS2 0.69 24.91 outn vcm_s   RV2 0.35 19.57 srcn vsrc} {
        lassign [res $nm $w $l $x $yr0] xc yt yb xr ytop
        lappend ends [list $xc $yt $top $yb $bot $ytop]
        set x [expr {$xr + $gap}]
    }
    set ytopmax 0
    foreach e $ends {if {[lindex $e 5] > $ytopmax} {set ytopmax [lindex $e 5]}}
    # levels from the row outwards: each differential pair of levels between two VSS levels
    set k 0
    foreach n {VSS_a srcp srcn VSS_b outn outp VSS_c} {set LT($n) [expr {$ytopmax + 1.0 + 0.8 * $k}]; incr k}
    set ymax [expr {$ytopmax + 1.0 + 0.8 * $k}]
    set k 0
    foreach n {vsrc vcm_s VDD} {set LB($n) [expr {$yr0 - 1.0 - 0.8 * $k}]; incr k}
    set xr0 [lindex $ends 0 0]
    foreach e $ends {
        lassign $e xc yt top yb bot
        R m1 [expr {$xc - 0.125}] $yt [expr {$xc + 0.125}] $LT($top)
        v1 $xc $LT($top)
        R m1 [expr {$xc - 0.125}] $LB($bot) [expr {$xc + 0.125}] $yb
        v1 $xc $LB($bot)
    }
    foreach n {srcp srcn outn outp} {track $n $xr0 $LT($n)}
    foreach n {VSS_a VSS_b VSS_c} {track VSS $xr0 $LT($n)}
    foreach n {vsrc vcm_s VDD} {track $n $xr0 $LB($n)}
}

# ================= C_s: two MIM halves over the tail row and the input pair =================
# CS1 (left): top plate srcp, bottom plate srcn; CS2 (right), the mirror: top srcn, bottom srcp.
# Side by side, each covers one mirrored half of the tail row and of the pair, so what lies
# under the plates couples alike to srcp and srcn. The generator brings the bottom plate up
# to a metal4 strip on the cap's right edge. CS1 leaves on metal4 below the caps; CS2's strip
# goes straight to the spine and its top plate leaves above it.
if {[part caps]} {
    lassign [mim CS1 $cw $cl $cx0 0.4] c1x c1y c1s chy
    lassign [mim CS2 $cw $cl [expr {$cx0 + $pitch}] 0.4] c2x c2y c2s chy
    m4route srcn [list $c1s $c1y $c1s [expr {$c1y - $chy - 1.0}]]
    m4route srcp [list $c1x $c1y $c1x [expr {$c1y - $chy - 1.8}]]
    m4route srcp [list $c2s $c2y]
    m4route srcn [list $c2x $c2y $c2x [expr {$c2y + $chy + 1.0}]]
    set ymin [expr {$c1y - $chy - 2.8}]
}

# ================= spines and ports =================
foreach n $nets {R m3 [expr {$SX($n) - 0.2}] $ymin [expr {$SX($n) + 0.2}] $ymax}
set y [expr {$ymax - 0.2}]
R m4 [expr {$SX(VSS) - 0.2}] [expr {$y - 0.2}] [expr {$SX(VSS_4) + 0.2}] [expr {$y + 0.2}]
foreach n {VSS VSS_0 VSS_1 VSS_2 VSS_3 VSS_4} {v3 $SX($n) $y}
set idx 1
foreach n {VDD VSS inp inn outp outn vtail vcmfb vslope vcm_s vsrc vbody} {
    box values [I [expr {$SX($n) - 0.2}]] [I [expr {$ymax - 1.0}]] [I [expr {$SX($n) + 0.2}]] [I $ymax]
    label $n c metal3
    port make $idx
    incr idx
}

# ---- no two nets' metal2 tracks may overlap ----
set bad [overlaps $stubs]

# ---- the GDS, then Magic's own DRC on a flattened copy ----
write_checked eq_core $out
if {$bad} {puts "eq_core.tcl: overlapping tracks"; exit 1}
quit -noprompt
