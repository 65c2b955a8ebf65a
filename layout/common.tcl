# Shared drawing procedures for the blocks drawn after eq_core (strongarm, eye_slicer,
# offset_dac): the same geometry as layout/eq_core.tcl (which keeps its own copy), extended to
# the PMOS generator. Sourced by each block's script after it sets `cellname`.
#
# Wiring: every device terminal gets a via1 at its contact and, where its net's track lies
# elsewhere, a vertical metal2 stub to the track's height; tracks are horizontal metal3, one a net
# and row at height y0 + TY(net) (y0: the row's centre line); each net has one vertical metal4
# spine at x SX(net) to the right of the devices, which its tracks reach with a via3. Ports are
# labelled on their spines at the top of the cell. Small devices (fingers of 0.42-2 um) leave
# no room for several tracks over their stripes, hence the stubs.

snap internal

# ---- geometry: microns in, Magic internal units (5 nm) out ----
proc I {v} {return [expr {int(round($v * 200.0))}]}
proc R {layer x1 y1 x2 y2} {
    box values [I $x1] [I $y1] [I $x2] [I $y2]
    paint $layer
}
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc v1 {x y} {sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26}
proc v2 {x y} {sq m2 $x $y 0.40; sq m3 $x $y 0.40; sq via2 $x $y 0.28}
proc v3 {x y} {sq m3 $x $y 0.40; sq m4 $x $y 0.40; sq via3 $x $y 0.32}

# ---- spines and tracks ----
# spines NETS X0: one spine a net from x0 at a pitch of 0.8 um
proc spines {nets x0} {
    global SX spine_nets
    set spine_nets $nets
    set i 0
    foreach n $nets {set SX($n) [expr {$x0 + 0.8 * $i}]; incr i}
}
# row Y0: the centre line of the row whose devices follow; its track heights are Y0 + TY(net)
set ROW 0.0
set TRK [dict create]
proc row {y0} {global ROW; set ROW $y0}
# hook NET X Y: a terminal of NET at (x, y): via1, then a metal2 stub to the net's track in the
# current row; the track's left end is the leftmost hook
proc hook {net x y} {
    global ROW TY TRK
    set yt [expr {$ROW + $TY($net)}]
    v1 $x $y
    if {abs($yt - $y) > 0.01} {R m2 [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]}
    v2 $x $yt
    set key [list $net [format %.3f $yt]]
    if {![dict exists $TRK $key] || [dict get $TRK $key] > $x} {dict set TRK $key $x}
}
# the metal3 tracks of every hooked net, each to its spine (checked for overlaps by `finish`)
proc tracks {} {
    global SX TRK
    set done {}
    dict for {key x1} $TRK {
        lassign $key net y
        set xa [expr {min($x1, $SX($net))}]
        R m3 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$SX($net) + 0.2}] [expr {$y + 0.2}]
        v3 $SX($net) $y
        lappend done [list $net $y [expr {$xa - 0.2}] [expr {$SX($net) + 0.2}]]
    }
    return $done
}
# nwell over a row of PMOS from x1 to x2, centre yc, half height hh: one well, no gaps between
# the generators' own wells
proc nwell_row {x1 x2 yc hh} {R nwell $x1 [expr {$yc - $hh}] $x2 [expr {$yc + $hh}]}

# ---- MOS: generator cell plus its wiring to the row's tracks ----
# Stripe pitch: 0.48 um at L = 0.15 (set by the gate contacts), L + 0.29 um above.
proc pitch {l} {return [expr {$l < 0.2 ? 0.48 : $l + 0.29}]}
# The guard ring's centre line lies RING_X outside the outer stripes and RING_Y outside the gate
# contacts' row (the PMOS ring sits in its n-well, a little further out).
array set RING_X {n 0.57 p 0.625}
array set RING_Y {n 0.785 p 0.885}
array set GPAD {n 0.275 p 0.32}
# fet T NAME W L NF X YC G D S ?FLIP?: T is n or p. Guard ring's left edge at x, centre height
# yc; W is the total width (NF fingers of W/NF); even stripes -> s, odd -> d, gate -> g, each hooked
# at yc to its net's track; the guard ring (p-tap, n-tap) is hooked to body (default VSS for n,
# VDD for p). flip = 1 mirrors the cell left to right (for the right half of a mirror-symmetric
# row): its gate jumper and ring hook then sit on its left and right. Returns the right edge.
proc fet {t name w l nf x yc g d s {flip 0} {body ""}} {
    global RING_X RING_Y GPAD
    if {$body eq ""} {set body [expr {$t eq "n" ? "VSS" : "VDD"}]}
    set dev [expr {$t eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set wf [expr {double($w) / $nf}]
    set p [sky130::sky130_fd_pr__${dev}_defaults]
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    set pt [pitch $l]
    set hw [expr {$nf * $pt / 2.0 + $RING_X($t)}]
    set hh [expr {$wf / 2.0 + $RING_Y($t)}]
    box values [I $x] [I [expr {$yc - $hh}]] [I $x] [I [expr {$yc - $hh}]]
    magic::gencell sky130::sky130_fd_pr__${dev} $name {*}$p
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set xc [expr {$x + $hw}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc + ($k - $nf / 2.0) * $pt}]
        hook [expr {$k % 2 ? $d : $s}] $sx $yc
    }
    # gates: metal1 bars over the top and bottom gate contacts, joined by a jumper at one side
    set e [expr {$nf / 2.0 * $pt + 0.115}]
    set sgn [expr {$flip ? -1 : 1}]
    set jx1 [expr {$xc + $sgn * ($e + 0.205)}]
    set jx2 [expr {$xc + $sgn * ($e + 0.505)}]
    set gx1 [expr {$xc - $sgn * (($nf / 2.0 - 0.5) * $pt + 0.145)}]
    set gy [expr {$wf / 2.0 + $GPAD($t)}]
    set yt1 [expr {$yc + $gy - 0.115}]
    set yt2 [expr {$yc + $gy + 0.115}]
    set yb1 [expr {$yc - $gy - 0.115}]
    set yb2 [expr {$yc - $gy + 0.115}]
    set xa [expr {min($gx1, $jx2)}]
    set xb [expr {max($gx1, $jx2)}]
    R m1 $xa $yt1 $xb $yt2
    R m1 $xa $yb1 $xb $yb2
    R m1 [expr {min($jx1, $jx2)}] $yb1 [expr {max($jx1, $jx2)}] $yt2
    hook $g [expr {($jx1 + $jx2) / 2.0}] $yc
    hook $body [expr {$flip ? $x + 2.0 * $hw : $x}] $yc
    return [expr {$x + 2.0 * $hw}]
}
# the width fet takes, guard ring to guard ring
proc fet_width {t l nf} {
    global RING_X
    return [expr {2.0 * ($nf * [pitch $l] / 2.0 + $RING_X($t))}]
}

# ---- res_high_po: lower-left of its guard ring at (x, yb); returns
# {x centre, top contact centre, bottom contact centre, right edge, top edge}
proc res {name w l x yb} {
    set tag [string map {. p} [format %.2f $w]]
    set p [sky130::sky130_fd_pr__res_high_po_${tag}_defaults]
    dict set p l $l
    set hw [expr {$w / 2.0 + 0.565}]
    set bh [expr {($l - 0.16) / 2.0}]
    set hh [expr {$bh + 2.725}]
    box values [I $x] [I $yb] [I $x] [I $yb]
    magic::gencell sky130::sky130_fd_pr__res_high_po_${tag} $name {*}$p
    set xc [expr {$x + $hw}]
    set yc [expr {$yb + $hh}]
    return [list $xc [expr {$yc + $bh + 1.1}] [expr {$yc - $bh - 1.1}] [expr {$x + 2 * $hw}] [expr {$yb + 2 * $hh}]]
}

# ---- cap_mim_m3_1, w x l um: lower-left of its metal3 at (x, yb); returns
# {centre x, centre y, x of the bottom-plate strip, half height}
proc mim {name w l x yb} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box values [I $x] [I $yb] [I $x] [I $yb]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set hx [expr {$w / 2.0 + 0.93}]
    set hy [expr {$l / 2.0 + 0.2}]
    return [list [expr {$x + $hx}] [expr {$yb + $hy}] [expr {$x + 2 * $hx - 0.26}] $hy]
}

# ---- finish: the tracks, spines from ymin to ymax, ports labelled on their spines' tops, the
# overlap check of the tracks, the GDS, then Magic's full DRC on a flattened copy. Prints BBOX_UM, AREA_UM2 and
# MAGIC DRC COUNT; exits 1 on overlapping tracks.
proc finish {cell out ymin ymax ports} {
    global SX spine_nets
    set stubs [tracks]
    foreach n $spine_nets {R m4 [expr {$SX($n) - 0.2}] $ymin [expr {$SX($n) + 0.2}] $ymax}
    set idx 1
    foreach n $ports {
        box values [I [expr {$SX($n) - 0.2}]] [I [expr {$ymax - 1.0}]] [I [expr {$SX($n) + 0.2}]] [I $ymax]
        label $n c metal4
        port make $idx
        incr idx
    }
    set bad 0
    foreach a $stubs {
        foreach b $stubs {
            lassign $a na ya xa1 xa2
            lassign $b nb yb xb1 xb2
            if {$na ne $nb && abs($ya - $yb) < 0.55 && $xa1 < $xb2 && $xb1 < $xa2} {
                puts "TRACK OVERLAP: $na at $ya and $nb at $yb"
                set bad 1
            }
        }
    }
    gds write $out
    select top cell
    set bb [lmap v [box values] {expr {$v / 200.0}}]
    lassign $bb x1 y1 x2 y2
    puts "BBOX_UM $x1 $y1 $x2 $y2"
    puts "AREA_UM2 $cell [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] ([format %.1f [expr {$x2 - $x1}]] x [format %.1f [expr {$y2 - $y1}]] um)"
    flatten -nolabels ${cell}_flat
    load ${cell}_flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "MAGIC DRC COUNT: $n"
    if {$n > 0} {puts "MAGIC DRC: [drc listall why]"}
    if {$bad} {puts "overlapping tracks"; exit 1}
}
