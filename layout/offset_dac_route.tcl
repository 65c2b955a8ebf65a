# offset_dac's own drawing procedures, on top of layout/common.tcl (sourced first): a MOS whose
# stripes each name their net, and wiring that is placed once every device is down.
#
# Why not common.tcl's fet/finish alone: offset_dac has some 80 nets, too many for one metal4
# spine a net at the cell's side and one track height a net in every row. Here each terminal is
# still a via1 and a metal2 stub to a horizontal metal3 track (common.tcl's hook), but
#  - a row only offers a list of track heights (its band); a net's track runs from its leftmost
#    to its rightmost terminal in the row, and nets whose tracks do not overlap share a height;
#  - a net that is in more than one band (or is a port) gets one vertical metal4 spine, placed
#    near the middle of its terminals, anywhere over the cell; spines of nets whose heights do
#    not overlap share a column.
# `route` picks the spines' columns, then the tracks' heights (longest track first), checks that
# no two tracks or spines of different nets come closer than metal3's and metal4's spacing, and
# draws it all. OD_DEBUG=1 in the environment prints each spine and track.

# ---- recorded terminals: {net x y band kind} ----
set HOOKS {}
set BANDS [dict create]
set CUR ""
# band NAME HEIGHTS: the heights that the terminals placed next may use, in order of preference
proc band {name heights} {
    global BANDS CUR
    dict set BANDS $name $heights
    set CUR $name
}
# use NAME: place the next terminals in an existing band
proc use {name} {global CUR; set CUR $name}
# yc + each offset
proc around {yc offs} {return [lmap o $offs {expr {$yc + $o}}]}
# the usual band of a row: 0.8 um apart, none at the terminals' own height (a via2 pad there would
# come within 0.12 um of the next stripe's via1 pad)
proc rowband {name yc n} {
    set offs {}
    for {set k 1} {$k <= $n} {incr k} {lappend offs [expr {0.8 * $k}] [expr {-0.8 * $k}]}
    band $name [around $yc $offs]
}
# a terminal on metal1 at (x, y) ("-" leaves it unwired)
proc hk {net x y} {
    global HOOKS CUR
    if {$net eq "-"} return
    lappend HOOKS [list $net [expr {double($x)}] [expr {double($y)}] $CUR v1]
}
# a point already on metal3 at (x, y) that the net's track must pass (a MIM's plates)
proc hk3 {net x y} {
    global HOOKS BANDS
    set b [format "fix%.3f" $y]
    dict set BANDS $b [list $y]
    lappend HOOKS [list $net [expr {double($x)}] [expr {double($y)}] $b m3]
}

# ---- MOS: dev T NAME WF L X YC G STRIPES ?FLIP? ?BODY? ----
# A generator MOS of nf = (number of stripes - 1) fingers, each WF wide (the finger's width, not
# the total); STRIPES names the net of each source/drain stripe from left to right ("-": not
# wired), so that one device can hold fingers of several schematic devices that share the gate
# (each finger lies between two stripes; every pair of neighbouring stripes is a device). Guard
# ring's left edge at x, centre height yc; gate bars and jumper as common.tcl's fet; the ring is
# wired to BODY (default VSS for n, VDD for p). Returns the right edge.
proc dev {t name wf l x yc g stripes {flip 0} {body ""}} {
    global RING_Y GPAD
    if {$body eq ""} {set body [expr {$t eq "n" ? "VSS" : "VDD"}]}
    set dn [expr {$t eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set nf [expr {[llength $stripes] - 1}]
    set p [sky130::sky130_fd_pr__${dn}_defaults]
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    set pt [pitch $l]
    set hw [expr {$nf * $pt / 2.0 + 0.57}]
    set hh [expr {$wf / 2.0 + $RING_Y($t)}]
    box values [I $x] [I [expr {$yc - $hh}]] [I $x] [I [expr {$yc - $hh}]]
    magic::gencell sky130::sky130_fd_pr__${dn} $name {*}$p
    # the generator's own placement differs a little by type: take the centre it drew
    select cell $name
    if {$flip} {sideways}
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set xc [expr {($bx1 + $bx2) / 400.0}]
    set yd [expr {($by1 + $by2) / 400.0}]
    set k 0
    foreach n $stripes {
        hk $n [expr {$xc + ($k - $nf / 2.0) * $pt}] $yd
        incr k
    }
    set sgn [expr {$flip ? -1 : 1}]
    hk $g [gate_bars $xc $yd $nf $pt [expr {$wf / 2.0 + $GPAD($t)}] $flip] $yd
    set ring [expr {$nf * $pt / 2.0 + 0.57}]
    hk $body [expr {$xc - $sgn * $ring}] $yd
    return [expr {$x + 2.0 * $hw}]
}
# width of a dev, ring edge to ring edge
proc dev_w {l nf} {return [expr {$nf * [pitch $l] + 1.14}]}
# fingers -> stripes: FINGERS lists each finger's two nets ({a b}); neighbouring fingers share a
# stripe, so each finger's first stripe must be the net it shares with the finger before.
proc chain {fingers} {
    lassign [lindex $fingers 0] a b
    set nx [lindex $fingers 1]
    if {[llength $fingers] > 1 && [lsearch $nx $a] >= 0 && [lsearch $nx $b] < 0} {set s [list $b $a]} else {set s [list $a $b]}
    foreach f [lrange $fingers 1 end] {
        set last [lindex $s end]
        lassign $f a b
        if {$a eq $last} {lappend s $b} elseif {$b eq $last} {lappend s $a} else {error "chain: finger {$f} does not follow $last"}
    }
    return $s
}
# N copies of a finger
proc rep {n f} {return [lrepeat $n $f]}

# ---- routing ----
set PORTS {}
set SPINE_AT [dict create]
set SAME_LEN {}
set KEEP3 {}
set KEEP4 {}
set DRAWN_SPINES {}
# pin NET BAND Y: the net's track in that band at height y (assigned before all others)
set PIN [dict create]
proc pin {net b y} {global PIN; dict set PIN "$net $b" $y}
# keep metal3 tracks (other than net's) or spines out of a rectangle
proc keep3 {net x1 y1 x2 y2} {global KEEP3; lappend KEEP3 [list $net $x1 $y1 $x2 $y2]}
proc keep4 {x1 y1 x2 y2} {global KEEP4; lappend KEEP4 [list $x1 $y1 $x2 $y2]}

proc route {} {
    global HOOKS BANDS PORTS SPINE_AT SAME_LEN KEEP3 KEEP4 SX SPAN DRAWN_SPINES PIN
    # terminals by net and band
    set NB [dict create]
    foreach h $HOOKS {
        lassign $h net x y b kind
        dict lappend NB $net $h
    }
    # ---- spines: which nets, their y reach (their bands' extent), their columns ----
    set need {}
    foreach net [dict keys $NB] {
        set bs [lsort -unique [lmap h [dict get $NB $net] {lindex $h 3}]]
        if {[llength $bs] > 1 || [lsearch $PORTS $net] >= 0} {
            set ys {}
            set spans {}
            foreach b $bs {
                lappend ys {*}[dict get $BANDS $b]
                set xs [lmap h [dict get $NB $net] {expr {[lindex $h 3] eq $b ? [lindex $h 1] : [continue]}}]
                lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $b]
            }
            lappend need [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $spans]
        }
    }
    # a band's congestion: the nets in it
    set crowd [dict create]
    foreach h $HOOKS {dict set seen [lindex $h 3] [lindex $h 0] 1}
    dict for {b ns} $seen {dict set crowd $b [dict size $ns]}
    set need [lsort -decreasing -command {apply {{a b} {
        set d [expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}}}} $need]
    set placed {}
    array unset SX
    foreach s $need {
        lassign $s net y1 y2 spans
        # candidate columns by the metal3 they add to the net's tracks (none inside every band's
        # span), then by distance from the middle of the spans
        set lo [tcl::mathfunc::min {*}[lmap sp $spans {lindex $sp 0}]]
        set hi [tcl::mathfunc::max {*}[lmap sp $spans {lindex $sp 1}]]
        if {[dict exists $SPINE_AT $net]} {set lo [dict get $SPINE_AT $net]; set hi $lo}
        set xm [expr {round(($lo + $hi) / 2.0 * 20.0) / 20.0}]
        set cands {}
        for {set k -150} {$k <= 150} {incr k} {
            set x [expr {$xm + 0.4 * $k}]
            set cost 0.0
            foreach sp $spans {
                lassign $sp a b bn
                set cost [expr {$cost + (max(0.0, $a - $x) + max(0.0, $x - $b)) * [dict get $crowd $bn]}]
            }
            if {[dict exists $SPINE_AT $net]} {set cost [expr {abs($x - $xm)}]}
            lappend cands [list [expr {round($cost * 10.0)}] [expr {abs($k)}] $x]
        }
        set ok 0
        foreach c [lsort -integer -index 0 [lsort -integer -index 1 $cands]] {
            set x [lindex $c 2]
            set bad 0
            foreach o $placed {
                lassign $o on ox oy1 oy2
                if {abs($ox - $x) < 0.75 && $y1 < $oy2 + 1.0 && $oy1 < $y2 + 1.0} {set bad 1; break}
            }
            foreach kz $KEEP4 {
                lassign $kz kx1 ky1 kx2 ky2
                if {$x + 0.5 > $kx1 && $x - 0.5 < $kx2 && $y1 < $ky2 && $ky1 < $y2} {set bad 1; break}
            }
            if {!$bad} {set ok 1; break}
        }
        if {!$ok} {error "route: no column for $net's spine"}
        set SX($net) $x
        lappend placed [list $net $x $y1 $y2]
        if {[info exists ::env(OD_DEBUG)]} {puts "SPINE $net [format %.2f $x] [format %.2f $y1] [format %.2f $y2] spans $spans"}
    }
    # ---- tracks: one a net and band, from its leftmost to its rightmost point ----
    set ivs {}
    dict for {net hs} $NB {
        set bs [lsort -unique [lmap h $hs {lindex $h 3}]]
        foreach b $bs {
            set xs [lmap h $hs {expr {[lindex $h 3] eq $b ? [lindex $h 1] : [continue]}}]
            if {[info exists SX($net)]} {lappend xs $SX($net)}
            if {[llength $xs] < 2} {puts "route: $net has one terminal and no spine"}
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            # metal3's minimum area: a track at least 0.8 um long
            if {$x2 - $x1 < 0.4} {
                set xm [expr {($x1 + $x2) / 2.0}]
                set x1 [expr {$xm - 0.2}]
                set x2 [expr {$xm + 0.2}]
            }
            lappend ivs [list $net $b $x1 $x2]
        }
    }
    # nets drawn the same length (outp, outn): in each band that holds them all, the shorter ones
    # grow at their outer ends to the longest one's length
    foreach group $SAME_LEN {
        foreach b [dict keys $BANDS] {
            set mine [lmap iv $ivs {expr {[lindex $iv 1] eq $b && [lsearch $group [lindex $iv 0]] >= 0 ? $iv : [continue]}}]
            if {[llength $mine] < 2} continue
            set len 0
            set mid 0
            foreach iv $mine {
                set len [expr {max($len, [lindex $iv 3] - [lindex $iv 2])}]
                set mid [expr {$mid + ([lindex $iv 3] + [lindex $iv 2]) / 2.0 / [llength $mine]}]
            }
            set ivs [lmap iv $ivs {
                lassign $iv net bb x1 x2
                if {$bb eq $b && [lsearch $group $net] >= 0} {
                    set more [expr {$len - ($x2 - $x1)}]
                    if {($x1 + $x2) / 2.0 < $mid} {set x1 [expr {$x1 - $more}]} else {set x2 [expr {$x2 + $more}]}
                    list $net $b $x1 $x2
                } else {set iv}
            }]
        }
    }
    set ivs [lsort -decreasing -command {apply {{a b} {
        set d [expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}}}} $ivs]
    set done {}
    array unset SPAN
    set TY [dict create]
    # pinned tracks first
    set first {}
    set rest {}
    foreach iv $ivs {
        if {[dict exists $PIN "[lindex $iv 0] [lindex $iv 1]"]} {lappend first $iv} else {lappend rest $iv}
    }
    foreach iv [concat $first $rest] {
        lassign $iv net b x1 x2
        set got ""
        set ys [dict get $BANDS $b]
        if {[dict exists $PIN "$net $b"]} {set ys [list [dict get $PIN "$net $b"]]}
        foreach y $ys {
            set bad 0
            foreach o $done {
                lassign $o on ob oy ox1 ox2
                if {($on ne $net || abs($oy - $y) > 0.01) && abs($oy - $y) < 0.75 && $x1 - 0.75 < $ox2 && $ox1 - 0.75 < $x2} {set bad 1; break}
            }
            if {!$bad} {
                foreach kz $KEEP3 {
                    lassign $kz kn kx1 ky1 kx2 ky2
                    if {$kn ne $net && $x1 - 0.5 < $kx2 && $kx1 < $x2 + 0.5 && $y - 0.5 < $ky2 && $ky1 < $y + 0.5} {set bad 1; break}
                }
            }
            if {!$bad} {set got $y; break}
        }
        if {$got eq ""} {
            foreach o $done {
                lassign $o on ob oy ox1 ox2
                if {[lsearch [dict get $BANDS $b] $oy] >= 0 && $x1 - 0.75 < $ox2 && $ox1 - 0.75 < $x2} {puts "  at [format %.2f $oy]: $on ([format %.2f $ox1]..[format %.2f $ox2])"}
            }
            error "route: no height for $net in band $b ([format %.2f $x1]..[format %.2f $x2])"
        }
        lappend done [list $net $b $got $x1 $x2]
        dict set TY "$net $b" $got
    }
    # ---- draw: stubs, tracks, spines ----
    foreach h $HOOKS {
        lassign $h net x y b kind
        if {$kind ne "v1"} continue
        set yt [dict get $TY "$net $b"]
        v1 $x $y
        # a short stub as wide as its pads, so that they leave no notch
        set sw [expr {abs($yt - $y) < 0.7 ? 0.16 : 0.1}]
        if {abs($yt - $y) > 0.01} {R m2 [expr {$x - $sw}] [expr {min($y, $yt)}] [expr {$x + $sw}] [expr {max($y, $yt)}]}
        v2 $x $yt
    }
    # via2 pads of one net closer than metal2's spacing: one pad
    dict for {net hs} $NB {
        foreach b [lsort -unique [lmap h $hs {lindex $h 3}]] {
            set yt [dict get $TY "$net $b"]
            set xs [lsort -real [lmap h $hs {expr {[lindex $h 3] eq $b && [lindex $h 4] eq "v1" ? [lindex $h 1] : [continue]}}]]
            for {set i 1} {$i < [llength $xs]} {incr i} {
                set xa [lindex $xs [expr {$i - 1}]]
                set xb [lindex $xs $i]
                if {$xb - $xa < 0.9 && $xb - $xa > 0.01} {R m2 [expr {$xa - 0.2}] [expr {$yt - 0.2}] [expr {$xb + 0.2}] [expr {$yt + 0.2}]}
            }
        }
    }
    set ext [dict create]
    foreach o $done {
        lassign $o net b y x1 x2
        if {[info exists ::env(OD_DEBUG)]} {puts "TRACK $net $b [format %.2f $y] [format %.2f $x1] [format %.2f $x2]"}
        R m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        if {[info exists SX($net)]} {
            v3 $SX($net) $y
            if {[dict exists $ext $net]} {
                lassign [dict get $ext $net] a1 a2
                dict set ext $net [list [expr {min($a1, $y)}] [expr {max($a2, $y)}]]
            } else {dict set ext $net [list $y $y]}
        }
    }
    set DRAWN_SPINES {}
    foreach net [array names SX] {
        lassign [dict get $ext $net] y1 y2
        # a port's spine is at least 1.2 um long, for its label
        if {$y2 - $y1 < 1.2} {set y2 [expr {$y1 + 1.2}]}
        R m4 [expr {$SX($net) - 0.2}] [expr {$y1 - 0.2}] [expr {$SX($net) + 0.2}] [expr {$y2 + 0.2}]
        set SPAN($net) [list $y1 $y2]
        lappend DRAWN_SPINES [list $net $SX($net) $y1 $y2]
    }
    # check the drawn spines once more against each other
    foreach a $DRAWN_SPINES {
        foreach c $DRAWN_SPINES {
            lassign $a na xa ya1 ya2
            lassign $c nc xc yc1 yc2
            if {$na ne $nc && abs($xa - $xc) < 0.75 && $ya1 - 0.6 < $yc2 && $yc1 - 0.6 < $ya2} {error "route: spines of $na and $nc collide"}
        }
    }
    puts "ROUTE: [llength $HOOKS] terminals, [llength $done] tracks, [array size SX] spines"
}

# ---- labels, GDS, area and Magic's full DRC on a flattened copy (as common.tcl's finish) ----
proc done {cell out} {
    global PORTS SX SPAN
    set idx 1
    foreach n $PORTS {
        lassign $SPAN($n) y1 y2
        box values [I [expr {$SX($n) - 0.2}]] [I [expr {$y2 - 1.0}]] [I [expr {$SX($n) + 0.2}]] [I [expr {$y2 + 0.2}]]
        label $n c metal4
        port make $idx
        incr idx
    }
    write_checked $cell $out
}
