# Shared drawing procedures of the drawn blocks (eq_core takes the geometry, res, mim and
# write_checked; strongarm, eye_slicer and offset_dac the rest): eq_core's geometry, extended to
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
    gen $dev $name $p $x [expr {$yc - $hh}] $flip
    set xc [expr {$x + $hw}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc + ($k - $nf / 2.0) * $pt}]
        hook [expr {$k % 2 ? $d : $s}] $sx $yc
    }
    hook $g [gate_bars $xc $yc $nf $pt [expr {$wf / 2.0 + $GPAD($t)}] $flip] $yc
    hook $body [expr {$flip ? $x + 2.0 * $hw : $x}] $yc
    return [expr {$x + 2.0 * $hw}]
}
# gen DEV NAME PARAMS X Y FLIP: the kit's generator cell for DEV (nfet_01v8, pfet_01v8) placed at
# (x, y), mirrored left to right when FLIP
proc gen {dev name p x y flip} {
    box values [I $x] [I $y] [I $x] [I $y]
    magic::gencell sky130::sky130_fd_pr__${dev} $name {*}$p
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}
# gate_bars XC YC NF PT GY FLIP ?JIN? ?PAD?: a generator MOS's gates joined in metal1: bars over
# its top and bottom gate contacts (GY above and below YC), from PAD inside the far finger's
# contact to a jumper at the device's side (JIN beyond the outer stripe's contacts; on the left
# when FLIP). Returns the jumper's centre x.
proc gate_bars {xc yc nf pt gy flip {jin 0.205} {pad 0.145}} {
    set e [expr {$nf / 2.0 * $pt + 0.115}]
    set sgn [expr {$flip ? -1 : 1}]
    set jx1 [expr {$xc + $sgn * ($e + $jin)}]
    set jx2 [expr {$xc + $sgn * ($e + 0.505)}]
    set gx1 [expr {$xc - $sgn * (($nf / 2.0 - 0.5) * $pt + $pad)}]
    set xa [expr {min($gx1, $jx2)}]
    set xb [expr {max($gx1, $jx2)}]
    R m1 $xa [expr {$yc + $gy - 0.115}] $xb [expr {$yc + $gy + 0.115}]
    R m1 $xa [expr {$yc - $gy - 0.115}] $xb [expr {$yc - $gy + 0.115}]
    R m1 [expr {min($jx1, $jx2)}] [expr {$yc - $gy - 0.115}] [expr {max($jx1, $jx2)}] [expr {$yc + $gy + 0.115}]
    return [expr {($jx1 + $jx2) / 2.0}]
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

# ---- overlaps STUBS: 1 if two nets' tracks ({net y x1 x2} each, 0.4 um wide) overlap or come
# closer than 0.15 um at the same height, each such pair printed as TRACK OVERLAP
proc overlaps {stubs} {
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
    return $bad
}

# ---- write_checked CELL OUT: the GDS, then Magic's full DRC on a flattened copy. Prints BBOX_UM,
# AREA_UM2 and MAGIC DRC COUNT (places in um); every drawn block's script ends with it.
proc write_checked {cell out} {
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
}

# ---- finish: the tracks, spines from ymin to ymax, ports labelled on their spines' tops, the
# overlap check of the tracks, the GDS, then Magic's full DRC on a flattened copy. Prints BBOX_UM, AREA_UM2 and
# MAGIC DRC COUNT; exits 1 on overlapping tracks.
set LOW_PORTS {}
proc finish {cell out ymin ymax ports} {
    global SX spine_nets LOW_PORTS
    set stubs [tracks]
    # a port in LOW_PORTS: its spine rises from the bottom edge only to its highest track, and its
    # label sits at the bottom (a shorter spine, less load on the net)
    foreach t $stubs {
        lassign $t net y
        if {![info exists top($net)] || $y > $top($net)} {set top($net) $y}
    }
    foreach n $spine_nets {
        set y2 [expr {[lsearch $LOW_PORTS $n] >= 0 ? $top($n) + 0.2 : $ymax}]
        R m4 [expr {$SX($n) - 0.2}] $ymin [expr {$SX($n) + 0.2}] $y2
    }
    set idx 1
    foreach n $ports {
        if {[lsearch $LOW_PORTS $n] >= 0} {
            box values [I [expr {$SX($n) - 0.2}]] [I $ymin] [I [expr {$SX($n) + 0.2}]] [I [expr {$ymin + 1.0}]]
        } else {
            box values [I [expr {$SX($n) - 0.2}]] [I [expr {$ymax - 1.0}]] [I [expr {$SX($n) + 0.2}]] [I $ymax]
        }
        label $n c metal4
        port make $idx
        incr idx
    }
    set bad [overlaps $stubs]
    write_checked $cell $out
    if {$bad} {puts "overlapping tracks"; exit 1}
}

# ---- gfet: fet with the generator's own outline ----
# fet's stripe pitch at L = 0.15 (0.48 um, set by two gate contacts) is 0.04 um wider than a
# one-finger device's (0.44 um), and its PMOS ring lies 0.055 um further out than the
# generator's, which is where the NMOS one is. gfet hands fet the ring offsets that make fet's
# outline the generator's, so that a flipped device lands on the mirror image of an unflipped
# one and each via1 sits within 0.02 um of its stripe's centre. Same arguments as fet.
proc gring {t l nf} {
    return [list [expr {$nf == 1 && $l < 0.2 ? 0.55 : 0.57}] [expr {$t eq "n" ? 0.785 : 0.83}]]
}
proc gfet {t args} {
    global RING_X RING_Y
    lassign [list $RING_X($t) $RING_Y($t)] rx ry
    lassign $args name w l nf
    lassign [gring $t $l $nf] RING_X($t) RING_Y($t)
    set xr [fet $t {*}$args]
    lassign [list $rx $ry] RING_X($t) RING_Y($t)
    return $xr
}
proc gfet_width {t l nf} {
    return [expr {$nf * [pitch $l] + 2.0 * [lindex [gring $t $l $nf] 0]}]
}

# ---- rows mirror-symmetric about a vertical axis ----
# half height of a row of devices (guard rings included): the widest finger's
proc row_half {t devs} {
    set h 0.0
    foreach dev $devs {
        lassign $dev name w l nf
        set h [expr {max($h, double($w) / $nf / 2.0 + [lindex [gring $t $l $nf] 1] + 0.15)}]
    }
    return $h
}
# levels LIST ?K?: the current row's track heights (TY), bottom to top at a pitch of 0.8 um: the
# first K (by default half) from 0.6 um below the centre line down, the others from 0.6 um above
# it up (a via2 at the centre line would lie 0.11 um from the next stripe's via1). An element
# that is a list of nets puts them on one height (local nets whose tracks do not meet); =NET is a
# shield, a second track of NET over the same span as its first, with no hooks (see shields).
proc levels {list {k ""}} {
    global TY SHIELD
    array unset TY
    set SHIELD {}
    if {$k eq ""} {set k [expr {[llength $list] / 2}]}
    set i 0
    foreach nets $list {
        set y [expr {$i < $k ? -0.6 - 0.8 * ($k - 1 - $i) : 0.6 + 0.8 * ($i - $k)}]
        foreach n $nets {
            if {[string index $n 0] eq "="} {lappend SHIELD [string range $n 1 end] $y} else {set TY($n) $y}
        }
        incr i
    }
}
# flip_levels: each net with a shield at the mirror height of its track (about the centre line)
# swaps the two; between the halves of a mirrored row, so that the right half's stubs run as the
# left half's, mirrored (each side's stubs then cross the same nets)
proc flip_levels {} {
    global SHIELD TY
    set sh {}
    foreach {n y} $SHIELD {
        if {[info exists TY($n)] && abs($TY($n) + $y) < 0.01} {
            lappend sh $n $TY($n)
            set TY($n) $y
        } else {
            lappend sh $n $y
        }
    }
    set SHIELD $sh
}
# shields: after a row's devices, the tracks of its shields, each over the span of its net's
# tracks in the row
proc shields {} {
    global SHIELD ROW TRK TRKR
    foreach {n y} $SHIELD {
        if {![dict exists $TRK [trk $n]]} {error "shield of $n, which has no track in the row"}
        set ks [list [trk $n] [list $n [format %.3f [expr {$ROW + $y}]]]]
        set x1 [tcl::mathfunc::min {*}[lmap k $ks {expr {[dict exists $TRK $k] ? [dict get $TRK $k] : 1e9}}]]
        set x2 [tcl::mathfunc::max {*}[lmap k $ks {expr {[dict exists $TRKR $k] ? [dict get $TRKR $k] : -1e9}}]]
        foreach k $ks {
            dict set TRK $k $x1
            dict set TRKR $k $x2
        }
    }
}
# next_row T HALF: sets the next row up (as `row`) and returns its centre line, from the current
# TY (this row's track heights) and HALF (its devices' half height): its lowest track 0.3 um
# clear of the highest below, its guard rings 0.4 um clear of the rings below (1.2 um between an
# n-row and a p-row, for the p-row's n-well). The first row starts above y = 0.
set ROW_TOP {0.0 0.0 n}
proc next_row {t half} {
    global ROW_TOP TY SHIELD
    lassign $ROW_TOP tt td tk
    set lv [concat [lmap {n v} [array get TY] {set v}] [lmap {n v} $SHIELD {set v}]]
    set lo [tcl::mathfunc::min {*}$lv]
    set hi [tcl::mathfunc::max {*}$lv]
    set clr [expr {$tk eq $t ? 0.4 : 1.2}]
    set yc [expr {max($tt + 0.7 - $lo, $td + $clr + $half)}]
    row $yc
    set ROW_TOP [list [expr {$yc + $hi + 0.2}] [expr {$yc + $half}] $t]
    return $yc
}

# ---- local nets: a block's inner nodes, kept off the spines at the right ----
# A net with no spine in `spines` is local: each of its tracks runs only from its leftmost to its
# rightmost hook, and a net on several rows joins its tracks with metal4 spines of its own
# (`lspine NET X ...`, anywhere along the tracks, which are extended to reach them), each from
# the net's lowest to its highest track. Two local nets may share a track height where their
# tracks do not meet. `hook` keeps each track's leftmost hook; the trace below records the
# rightmost and every hook's place (TRKH).
set TRKR [dict create]
set TRKH [dict create]
proc hook_right {cmd op} {
    global ROW TY TRKR TRKH
    lassign $cmd - net x
    set key [list $net [format %.3f [expr {$ROW + $TY($net)}]]]
    if {![dict exists $TRKR $key] || [dict get $TRKR $key] < $x} {dict set TRKR $key $x}
    dict lappend TRKH $key $x
}
trace add execution hook enter hook_right
proc lspine {net args} {global LSX; set LSX($net) $args}
# lreach NET Y: NET's spines reach height Y too (past a row's tracks, so that they cross all
# of its tracks alike)
set LREACH {}
proc lreach {net y} {global LREACH; lappend LREACH $net $y}
# lpair A B: two local nets that mirror each other; their spines get the same height range
set LPAIR {}
proc lpair {a b} {global LPAIR; lappend LPAIR $a $b}
# the track of NET in the current row (its key)
proc trk {net} {
    global ROW TY
    return [list $net [format %.3f [expr {$ROW + $TY($net)}]]]
}
# same_length A B: two nets with spines at the right get tracks of one length in the current row
# (the shorter starts further left)
proc same_length {a b} {
    global TRK SX
    set ka [trk $a]
    set kb [trk $b]
    set la [expr {$SX($a) - [dict get $TRK $ka]}]
    set lb [expr {$SX($b) - [dict get $TRK $kb]}]
    if {$la < $lb} {dict set TRK $ka [expr {$SX($a) - $lb}]} else {dict set TRK $kb [expr {$SX($b) - $la}]}
}
# clashes LIST WHAT: the pairs of pieces {NET C A1 A2} in LIST (0.4 um wide about C, from A1 to
# A2 along) of two nets that come closer than 0.3 um (metal3's, metal4's spacing); prints each
# and returns their count
proc clashes {list what} {
    set n 0
    set len [llength $list]
    for {set i 0} {$i < $len} {incr i} {
        lassign [lindex $list $i] na ca a1 a2
        for {set j [expr {$i + 1}]} {$j < $len} {incr j} {
            lassign [lindex $list $j] nb cb b1 b2
            if {$na ne $nb && abs($ca - $cb) < 0.7 && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                puts "$what CLASH: $na at $ca and $nb at $cb"
                incr n
            }
        }
    }
    return $n
}
# finish_local CELL OUT YMIN YMAX PORTS: the local nets' tracks and spines, a check that no two
# nets' tracks (local or not) or spines come closer than metal3's and metal4's spacing, then
# `finish`. Exits 1 on a clash, after writing the GDS.
proc finish_local {cell out ymin ymax ports} {
    global TRK TRKR TRKH LSX SX spine_nets LPAIR LREACH
    set trks {}
    set ys [dict create]
    dict for {key x1} $TRK {
        lassign $key net y
        if {[lsearch $spine_nets $net] >= 0} {
            lappend trks [list $net $y [expr {min($x1, $SX($net)) - 0.2}] [expr {$SX($net) + 0.2}]]
            continue
        }
        set x2 [dict get $TRKR $key]
        set xs [expr {[info exists LSX($net)] ? $LSX($net) : {}}]
        foreach x $xs {
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
        }
        # metal3's minimum area (0.24 um2): at least 0.6 um long
        if {$x2 - $x1 < 0.2} {
            set xm [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$xm - 0.1}]
            set x2 [expr {$xm + 0.1}]
        }
        R m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        foreach x $xs {v3 $x $y}
        lappend trks [list $net $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]]
        dict lappend ys $net $y
        set TRK [dict remove $TRK $key]
    }
    # two hooks of one net closer than their via2s' metal2 spacing: one metal2 piece
    dict for {key xs} $TRKH {
        set y [lindex $key 1]
        set xs [lsort -real $xs]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 0.6} {R m2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]}
        }
    }
    set sps {}
    foreach n $spine_nets {lappend sps [list $n $SX($n) $ymin $ymax]}
    set bad 0
    foreach {n y} $LREACH {dict lappend ys $n $y}
    foreach {a b} $LPAIR {
        set yl [concat [dict get $ys $a] [dict get $ys $b]]
        dict set ys $a $yl
        dict set ys $b $yl
    }
    dict for {net yl} $ys {
        set y1 [tcl::mathfunc::min {*}$yl]
        set y2 [tcl::mathfunc::max {*}$yl]
        if {![info exists LSX($net)]} {
            if {$y2 > $y1} {puts "LOCAL NET WITHOUT SPINE: $net"; set bad 1}
            continue
        }
        foreach x $LSX($net) {
            R m4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
            lappend sps [list $net $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]]
        }
    }
    incr bad [clashes $trks TRACK]
    incr bad [clashes $sps SPINE]
    finish $cell $out $ymin $ymax $ports
    if {$bad} {puts "clashing tracks or spines"; exit 1}
}

# ---- directly wired devices: a block's critical nodes without tracks or spines ----
# PINS: the terminals left for direct wires, each {NET KIND X Y NAME} (KIND s for a stripe, at its
# via's height; g for a gate, at its ear's end); DEV(NAME) holds {xc stripe-xs gate-x yc}.
set PINS {}
# pins NET ?KIND? ?DEVS?: the recorded terminals of NET ({X Y}), of one kind (s, g) and of the
# named devices only, if given
proc pins {net {kind ""} {devs ""}} {
    global PINS
    set out {}
    foreach p $PINS {
        lassign $p n k x y name
        if {$n ne $net || ($kind ne "" && $k ne $kind) || ($devs ne "" && $name ni $devs)} continue
        lappend out [list $x $y]
    }
    return $out
}
# column NET X: the stripe pins of NET at X joined in metal2 from one device to the next, bottom
# to top (a device's own stripe joins its two ends)
proc column {net x} {
    global PINS
    set ps {}
    foreach p $PINS {
        lassign $p n k px py name
        if {$n eq $net && $k eq "s" && abs($px - $x) < 0.05} {lappend ps [list $py $name $px]}
    }
    set ps [lsort -real -index 0 $ps]
    foreach a [lrange $ps 0 end-1] b [lrange $ps 1 end] {
        if {[lindex $a 1] ne [lindex $b 1]} {wv m2 $x [lindex $a 0] [lindex $b 0]}
    }
}
# straight wires: metal2 or metal1, vertical (X Y1 Y2) or horizontal (Y X1 X2), W wide, each
# end reaching half the width past its point (so that two wires meeting at a point join square)
proc wv {layer x y1 y2 {w 0.14}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
proc wh {layer y x1 x2 {w 0.14}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
# bus NET Y X1 X2 PINLIST: a metal1 bus of NET at height Y from X1 to X2 (widened to its pins),
# each stripe pin in PINLIST dropped to it in metal2 and a via1
proc bus {net y x1 x2 plist} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    foreach p $plist {
        lassign $p x yp
        wv m2 $x $yp $y
        v1 $x $y
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    wh m1 $y $x1 $x2
    # two drops closer than their vias' spacing: one piece of metal1 and metal2
    set xs [lsort -real [lmap p $plist {lindex $p 0}]]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        if {$xb - $xa < 0.6} {foreach m {m1 m2} {R $m $xa [expr {$y - 0.16}] $xb [expr {$y + 0.16}]}}
    }
}

# ---- core devices: light terminals ----
# cfet T NAME W L X YC G D S FLIP DIRS ?GSIDE? ?BODY?: a one-finger device for a block's critical
# nodes, with the generator's own outline (as gfet). Its stripes carry local interconnect only (the generator's metal1 over a
# full stripe couples it to the other stripe across the gate), each wire taking an li-to-metal1
# contact (mcon) where it leaves; and its gate has no bars or jumper: the poly joins the top and
# bottom gate contacts, and each contact's metal1 has a short ear to the side of the ring that
# carries no metal1 (inwards unflipped, outwards flipped). Terminals on nets in DIRS are
# recorded in PINS: a stripe gets a via at its top end (DIRS value up), its bottom end (down) or
# both (both), a gate at its ear's end (top for up, bottom for down); the other terminals are
# hooked at the row's centre line; a
# hooked gate takes its hook at the ear's end on GSIDE (top, bottom); a stripe on the body's net
# next to the ring's metal1 is strapped to it. Returns the right edge and sets DEV(NAME).
proc mc {x y} {sq mcon $x $y 0.17}
# chook NET X Y: hook, its via1's and via2's metal2 made one piece where they come close
proc chook {net x y} {
    global ROW TY
    hook $net $x $y
    set yt [expr {$ROW + $TY($net)}]
    if {abs($yt - $y) > 0.01 && abs($yt - $y) < 0.7} {
        R m2 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.16}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.16}]
    }
}
proc cfet {t name w l x yc g d s flip dirs {gside top} {body ""} {gc both}} {
    global GPAD PINS DEV
    if {$body eq ""} {set body [expr {$t eq "n" ? "VSS" : "VDD"}]}
    set dev [expr {$t eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    lassign [gring $t $l 1] rx ry
    set p [sky130::sky130_fd_pr__${dev}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p viagl 100
    dict set p viadrn 0
    dict set p viasrc 0
    # GC: the gate contacts drawn (both, top, bottom); without the bottom one the generator's cell
    # is 0.31 um shorter below the diffusion
    dict set p topc [expr {$gc ne "bottom"}]
    dict set p botc [expr {$gc ne "top"}]
    set hw [expr {[pitch $l] / 2.0 + $rx}]
    set hh [expr {$w / 2.0 + $ry}]
    set y0 [expr {$yc - $hh + ($gc eq "top" ? 0.31 : 0.0)}]
    gen $dev $name $p $x $y0 $flip
    set xc [expr {$x + $hw}]
    set sgn [expr {$flip ? -1 : 1}]
    set xring [expr {$flip ? $x + 2.0 * $hw : $x}]
    # the generator's stripes lie L + 0.29 apart
    set ps [expr {($l + 0.29) / 2.0}]
    set sxs [list [expr {$xc - $ps}] [expr {$xc + $ps}]]
    set kring [expr {$flip ? 1 : 0}]
    foreach k {0 1} net [list $s $d] {
        set sx [lindex $sxs $k]
        if {$k == $kring && $net eq $body} {
            mc $sx $yc
            R m1 [expr {min($xring, $sx - 0.115)}] [expr {$yc - 0.15}] [expr {max($xring, $sx + 0.115)}] [expr {$yc + 0.15}]
            continue
        }
        # the via1 0.03 um outwards of the stripe (its mcon on it), so that two stripes' vias
        # at one height keep metal1's and metal2's spacing
        set sv [expr {$sx + ($k ? 0.03 : -0.03)}]
        if {[dict exists $dirs $net]} {
            set dir [dict get $dirs $net]
            set dy [expr {max($w / 2.0 - 0.16, 0.0)}]
            foreach {dd sg} {up 1 down -1} {
                if {$dir ni [list $dd both]} continue
                set yv [expr {$yc + $sg * $dy}]
                mc $sx $yv
                v1 $sv $yv
                lappend PINS [list $net s $sv $yv $name]
            }
        } else {
            mc $sx $yc
            hook $net $sv $yc
        }
    }
    # gate: the generator's contacts' metal1 at the top and bottom, each with an ear
    set gy [expr {$w / 2.0 + $GPAD($t)}]
    set xe [expr {$xc + $sgn * ($l < 0.2 ? 0.71 : 0.765)}]
    foreach sg {1 -1} side {top bottom} {
        if {$gc ne "both" && $gc ne $side} continue
        set yp [expr {$yc + $sg * $gy}]
        R m1 [expr {min($xc, $xe - 0.1)}] [expr {$yp - 0.115}] [expr {max($xc, $xe + 0.1)}] [expr {$yp + 0.115}]
    }
    set yt [expr {$yc + $gy}]
    set yb [expr {$yc - $gy}]
    if {[dict exists $dirs $g]} {
        set dir [dict get $dirs $g]
        if {$dir in {up both} && $gc ne "bottom"} {lappend PINS [list $g g $xe $yt $name]}
        if {$dir in {down both} && $gc ne "top"} {lappend PINS [list $g g $xe $yb $name]}
    } else {
        # the hook a little further out, clear of a via1 at the end of the stripe next to it
        set xh [expr {$xe + $sgn * 0.07}]
        R m1 [expr {min($xe, $xh)}] [expr {($gside eq "top" ? $yt : $yb) - 0.115}] [expr {max($xe, $xh)}] [expr {($gside eq "top" ? $yt : $yb) + 0.115}]
        chook $g $xh [expr {$gside eq "top" ? $yt : $yb}]
    }
    hook $body $xring $yc
    set DEV($name) [list $xc $sxs $xe $yc]
    return [expr {$x + 2.0 * $hw}]
}
# cmirror_row T X0 YC GAP LEFT RIGHT DIRS ?INNER?: cfet devices placed outwards from the axis
# x = x0, LEFT to its left and RIGHT to its right (drawn flipped, the mirror images of the left
# ones), GAP between guard rings; INNER is the distance from the axis to the first rings' centre
# lines (GAP / 2 by default), so that a row's inner stripes can line up with those of the row above
# or below. A device {NAME W L NF G D S ?OUT? ?GSIDE? ?GC?} (NF 1): D is the stripe nearest the
# axis; with OUT 1 its ring's metal1 is on its inner side and its gate's ears outwards; GSIDE and
# GC as for cfet. Returns {xmin xmax}, the outer rings' edges.
proc cmirror_row {t x0 yc gap left right dirs {inner ""}} {
    if {$inner eq ""} {set inner [expr {$gap / 2.0}]}
    set xmin [expr {$x0 - $inner}]
    set xr $xmin
    foreach dev $left {
        lassign $dev name w l nf g d s out gside gc
        if {$gside eq ""} {set gside top}
        if {$gc eq ""} {set gc both}
        set xmin [expr {$xr - [gfet_width $t $l 1]}]
        cfet $t $name $w $l $xmin $yc $g $d $s [expr {$out eq "1"}] $dirs $gside "" $gc
        set xr [expr {$xmin - $gap}]
    }
    set xmax [expr {$x0 + $inner}]
    set xl $xmax
    foreach dev $right {
        lassign $dev name w l nf g d s out gside gc
        if {$gside eq ""} {set gside top}
        if {$gc eq ""} {set gc both}
        lassign [list $d $s] s d
        set xmax [cfet $t $name $w $l $xl $yc $g $d $s [expr {$out ne "1"}] $dirs $gside "" $gc]
        set xl [expr {$xmax + $gap}]
    }
    return [list $xmin $xmax]
}
