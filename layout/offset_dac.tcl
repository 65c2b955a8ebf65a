# offset_dac layout: the 5-bit offset-trim current DAC drawn with the kit's device generators.
# Run from the project's root; writes build/layout/offset_dac.gds (OD_OUT elsewhere).
# Floorplan (um; about 113 x 79):
#
#   80 +-------------------+-------+------------------------------------------+----+
#      | unit array        | Rbg   | PMOS: vpf's switches, logic              |    |
#      | 9 rows of W4 L3   |       |       vpf mirror  (Mp7 Mpc Mpf Mpa Mpb)  |    |
#      | fingers, common   | Rf Rx |       vpfk mirror (Mjcas Mbx Mpfx Mpcx)  |    |
#      | centroid, dummies |       |       vpfk's and vpt's switches          | Ry |
#      |                   |spines |       vpt mirror  (Mpu | Mpt | Mpu)      |    |
#      |                   | of the| NMOS: joins, clamps, Mr/Mrx, tracking    |    |
#   26 +-------------------+ nets  |       logic, Mcb, Mcbx (two rows)        |    |
#      | cascodes          | both  +------------------------------------------+    |
#      | steering switches | sides |  Cbu         Ccas         Cf             |    |
#      | NMOS drivers      | use   |  (MIMs, metal3/4 of their own)           |    |
#    0 | PMOS drivers      |       |                                          |    |
#      +-------------------+-------+------------------------------------------+----+
#      0                  38.6    45.6                                     109  112
#
# Every terminal is wired by offset_dac_route.tcl: a via1 and a metal2 stub to a metal3 track
# in its row's band, metal4 spines between rows; the nets that both columns use have their
# spines in the channel between them.

set out build/layout/offset_dac.gds
if {[info exists ::env(OD_OUT)]} {set out $::env(OD_OUT)}
file mkdir [file dirname $out]
# OD_PARTS draws a subset while debugging; "array" alone has the array's nets as its ports (the
# first check, against a cut-down netlist of Mu*, Md, Mdx and Mh*)
set parts {array bottom chain res caps}
if {[info exists ::env(OD_PARTS)]} {set parts $::env(OD_PARTS)}
proc part {p} {global parts; return [expr {[lsearch $parts $p] >= 0}]}

cellname rename (UNNAMED) offset_dac
source layout/common.tcl
source layout/offset_dac_route.tcl

set gap 0.6
# instance names: r = -1 -> m1
proc rn {r} {return [string map {- m} $r]}

# ================= unit array =================
# Units Mu0..Mu4 (1, 2, 4, 8, 16 of W4 L3), the replica Md and the shadow's diode Mdx (8 each),
# the half-step stack Mh1/Mh2 (W4.3), in nine rows of one finger pitch (3.29 um), all in the
# same orientation. Each row's units are fingers of one generator device (gate vbg, sources
# VSS, each drain stripe on its bit's net), so that neighbouring units share a drain and every
# finger sits at the same pitch. Point symmetry about the centre finger (b0) puts each bit's
# centroid, Md's and Mdx's at the array's centre (linear gradients cancel), slot p of row r
# matching slot 7-p of row -r:
#     row +4  dummies
#     row +3  Md Md Md Md | Mdx Mdx Mdx Mdx
#     row +2  b4 b4 b3 b3 b2 b2 b4 b4
#     row +1  b1 b4 b4 b3 b3 b4 b4 .
#     row  0  .  (Mh mirror) b0 Mh1 Mh2
#     row -1  .  b4 b4 b3 b3 b4 b4 b1
#     row -2  b4 b4 b2 b2 b3 b3 b4 b4
#     row -3  Mdx Mdx Mdx Mdx | Md Md Md Md
#     row -4  dummies
# b1's two units are single fingers at the ends of rows +1 and -1 (a drain stripe at a device's
# end serves one finger), b0 is a device of one finger at the centre. Dummies (all terminals on
# VSS, which LVS drops) close every row and fill rows +-4; a dummy inside a unit device is not
# possible (a finger between two stripes is a device). The half-step stack sits next to b0,
# with a dummy of its size mirrored on b0's other side.
proc unit_rows {x0 yc0} {
    global gap AX
    set L 3
    # half heights of the rings: W4 and the half-step's W4.3
    set h4 2.785
    set h43 2.935
    set d1 [dev_w $L 1]
    set d2 [dev_w $L 2]
    set a8 [dev_w $L 8]
    # the active 8-finger devices start at xa; the centre of their slots is the array's centre
    set xa [expr {$x0 + $d1 + $gap}]
    set xc [expr {$xa + $a8 / 2.0}]
    set AX $xc
    set p1 [expr {$h43 + $h4 + $gap}]
    set p4 [expr {2 * $h4 + $gap}]
    foreach r {-4 -3 -2 -1 0 1 2 3 4} {
        set k [expr {abs($r)}]
        set y($r) [expr {$yc0 + ($r == 0 ? 0 : ($r > 0 ? 1 : -1) * ($p1 + ($k - 1) * $p4))}]
        rowband u$r $y($r) 3
    }
    set dm [lrepeat 2 VSS]
    # rows +-4: dummies
    foreach r {4 -4} {
        use u$r
        dev n DU[rn $r] 4 $L [expr {$xc - [dev_w $L 11] / 2.0}] $y($r) VSS [lrepeat 12 VSS]
    }
    # rows +-3: the diode banks, Md on the left above the centre and on the right below it
    foreach {r left right} {3 {MD vbu} {MDX vbuk} -3 {MDX vbuk} {MD vbu}} {
        use u$r
        set w [expr {2 * $d1 + 2 * [dev_w $L 4] + 3 * $gap}]
        set x [expr {$xc - $w / 2.0}]
        set x [expr {[dev n DA[rn $r] 4 $L $x $y($r) VSS $dm] + $gap}]
        lassign $left nm g
        set x [expr {[dev n ${nm}a[rn $r] 4 $L $x $y($r) $g [list VSS $g VSS $g VSS]] + $gap}]
        lassign $right nm g
        set x [expr {[dev n ${nm}b[rn $r] 4 $L $x $y($r) $g [list VSS $g VSS $g VSS] 1] + $gap}]
        dev n DB[rn $r] 4 $L $x $y($r) VSS $dm 1
    }
    # rows +-2: b4 b3 b2 b4 and its point mirror
    foreach {r st} {2 {VSS c4 VSS c3 VSS c2 VSS c4 VSS} -2 {VSS c4 VSS c2 VSS c3 VSS c4 VSS}} {
        use u$r
        set x [expr {[dev n DA[rn $r] 4 $L $x0 $y($r) VSS $dm] + $gap}]
        set x [expr {[dev n MU[rn $r] 4 $L $x $y($r) vbg $st] + $gap}]
        dev n DB[rn $r] 4 $L $x $y($r) VSS $dm 1
    }
    # rows +-1: b1 at the row's outer end, b4 b3 b4
    use u1
    set x [expr {[dev n DA1 4 $L $x0 $y(1) VSS $dm] + $gap}]
    set x [expr {[dev n MU1 4 $L $x $y(1) vbg {c1 VSS c4 VSS c3 VSS c4 VSS}] + $gap}]
    dev n DB1 4 $L $x $y(1) VSS [lrepeat 3 VSS] 1
    use u-1
    set x [expr {[dev n DAm1 4 $L $x0 $y(-1) VSS [lrepeat 3 VSS]] + $gap}]
    set x [expr {[dev n MUm1 4 $L $x $y(-1) vbg {VSS c4 VSS c3 VSS c4 VSS c1} 1] + $gap}]
    dev n DBm1 4 $L $x $y(-1) VSS $dm 1
    # row 0: b0 at the centre, the half-step stack (VSS, ch_m, ch) right of it, its mirror dummy left
    use u0
    set xb [expr {$xc - $d1 / 2.0}]
    dev n MU0 4 $L $xb $y(0) vbg {VSS c0}
    set xh [expr {$xb + $d1 + $gap}]
    set xe [dev n MH 4.3 $L $xh $y(0) vbg {VSS - ch}]
    set xm [expr {$xb - $gap - $d2}]
    dev n DH 4.3 $L $xm $y(0) VSS [lrepeat 3 VSS] 1
    dev n DA0 4 $L [expr {$xm - $gap - $d2}] $y(0) VSS [lrepeat 3 VSS]
    dev n DB0 4 $L [expr {$xe + $gap}] $y(0) VSS [lrepeat 3 VSS] 1
}


# a row of devices from x at height yc, each {t name wf l g stripes ?flip?}; returns its right edge
set XMAX 0
proc devrow {x yc items} {
    global gap XMAX
    foreach it $items {
        lassign $it t name wf l g stripes flip
        if {$flip eq ""} {set flip 0}
        set x [expr {[dev $t $name $wf $l $x $yc $g $stripes $flip] + $gap}]
    }
    set XMAX [expr {max($XMAX, $x - $gap)}]
    return [expr {$x - $gap}]
}
proc devrow_w {items} {
    global gap
    set w [expr {-$gap}]
    foreach it $items {set w [expr {$w + [dev_w [lindex $it 3] [expr {[llength [lindex $it 5]] - 1}]] + $gap}]}
    return $w
}

# ---- floorplan: heights of the left column (bottom up) and the array's centre ----
set yP 3.0
set yN [expr {$yP + 5.6}]
set yS [expr {$yN + 6.4}]
set yK [expr {$yS + 6.4}]
set yA [expr {$yK + 5.6 + 24.83}]
set AX [expr {[dev_w 3 1] + $gap + [dev_w 3 8] / 2.0}]
# the right column starts past a channel (rows +-3 reach AX + 19.63): seven spines of the nets
# that both columns use, with Rf, Rbg and Rx under them
set XR [expr {$AX + 19.63 + 7.2}]
set k 0
# (vbuk, which has no track below the array, next to the MIMs: capm.11 keeps metal3 1.34 um away)
foreach n {VSS VDD vbu vbg vcas vddf vbuk} {dict set SPINE_AT $n [expr {$AX + 20.85 + 0.8 * $k}]; incr k}

if {[part array]} {
    unit_rows 0 $yA
}

# ================= cascodes, steering switches, gate drivers =================
# Below the array, centred on it. Cascodes in one row, a device a bit (gate vcas, fingers of
# W2 L0.5 at the units' density, each finger from c_i to t_i). Under them a column a bit (4 3 2 1 0,
# then the half step): the steering pair (Msp on outp, Msn on outn, one finger each, so each output
# sees one minimum drain stripe a bit), then its two drivers on vddf, the NMOS row and the PMOS
# row: the left device drives gp (Msp's gate), the right one gn (Msn's gate and the left one's
# input). outp and outn run the same length, each over the six columns.
if {[part bottom]} {
    rowband k $yK 3
    set items {}
    foreach {i m} {4 16 3 8 2 4 1 2 0 1} {lappend items [list n MK$i 2 0.5 vcas [chain [rep $m [list c$i t$i]]]]}
    lappend items [list n MHK 1 0.5 vcas {ch th}]
    devrow [expr {$AX - [devrow_w $items] / 2.0}] $yK $items

    set sw {}
    set dn {}
    set dp {}
    foreach i {4 3 2 1 0} {
        set w [expr {$i >= 3 ? 2 : 1}]
        lappend sw [list n MSP$i $w 0.15 gp$i [list outp t$i]] [list n MSN$i $w 0.15 gn$i [list t$i outn] 1]
        lappend dn [list n MGP${i}N 0.42 0.15 gn$i [list gp$i VSS]] [list n MGN${i}N 0.42 0.15 dac$i [list VSS gn$i] 1]
        lappend dp [list p MGP${i}P 0.84 0.15 gn$i [list gp$i vddf]] [list p MGN${i}P 0.84 0.15 dac$i [list vddf gn$i] 1]
    }
    lappend sw [list n MHP 1 0.15 hp {outp th}] [list n MHN 1 0.15 hn {th outn} 1]
    lappend dn [list n MHD1N 0.42 0.15 cal_short {hp VSS}] [list n MHD2N 0.42 0.15 hp {VSS hn} 1]
    lappend dp [list p MHD1P 0.84 0.15 cal_short {hp vddf}] [list p MHD2P 0.84 0.15 hp {vddf hn} 1]
    set x0 [expr {$AX - [devrow_w $sw] / 2.0}]
    rowband s $yS 4
    devrow $x0 $yS $sw
    # outp and outn one step either side of the switches' stripes, where their neighbours are
    # alike: the local gate and tail nets, VSS further out
    pin outp s [expr {$yS + 0.8}]
    pin outn s [expr {$yS - 0.8}]
    pin VSS s [expr {$yS - 3.2}]
    rowband n $yN 3
    devrow $x0 $yN $dn
    rowband p $yP 3
    set x1 [devrow $x0 $yP $dp]
    nwell_row [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] $yP 1.6
    set SAME_LEN {{outp outn}}
}

# ================= bias chain (right column) =================
# PMOS rows under one n-well at the top, NMOS rows below. Each mirror's copies are fingers of
# its reference's W and L, side by side in the reference's row: vpf's (Mp7, Mpc, Mpf, Mpa, Mpb),
# vpfk's (the shadow: Mbx, Mpfx; Mpcx at L0.5), vpt's (Mpt between the two halves of the
# slope-weighted units Mpu_*). Their source switches (W1 L0.15, grouped by gate: VSS for the
# always-on copies, n7, chgb, c7 and the slope bits) sit in the rows next to them, each over or
# under the devices it feeds: vpf's above its row, the others' between the vpfk and vpt rows.
# Rows from the top: switches, vpf, vpfk, switches, vpt | NMOS: joins and tracking branch, Mcb
# and Mcbx with the logic, Mcbx's second half.
# the next row's centre below a row: rings 0.4 um apart, bands (0.8 um a step) 0.8 um apart
proc below {y wa na wb nb} {
    return [expr {$y - max(($wa + $wb) / 2.0 + 2.3, 0.8 * ($na + $nb) + 0.8)}]
}
set y1 [expr {$yA + 24.83}]
set y2 [below $y1 1 4 4 4]
set y3 [below $y2 4 4 4 4]
set y3s [below $y3 4 4 1 4]
set y4 [below $y3s 1 4 2 4]
# NMOS rows: clear of the n-well (0.2 um past the PMOS ring) by 0.8 um
set y5 [expr {min([below $y4 2 4 4 4], $y4 - 1.0 - 1.1 - 0.8 - 2.0 - 0.95)}]
set y6 [below $y5 4 4 0.42 4]
set y7 [below $y6 0.42 4 0.42 2]
# where each device of a row lies
proc devrow_at {x yc items} {
    global gap DX XMAX
    foreach it $items {
        lassign $it t name wf l g stripes flip
        if {$flip eq ""} {set flip 0}
        set xe [dev $t $name $wf $l $x $yc $g $stripes $flip]
        set DX($name) [list $x $xe]
        set x [expr {$xe + $gap}]
    }
    set XMAX [expr {max($XMAX, $x - $gap)}]
    return [expr {$x - $gap}]
}
# the x at which a row of width w is centred over devices a..b
proc over {a b w} {
    global DX
    return [expr {([lindex $DX($a) 0] + [lindex $DX($b) 1] - $w) / 2.0}]
}
if {[part chain]} {
    rowband r2 $y2 4
    set items [list \
        [list p MP7 4 2 vpf [chain [rep 10 {vp7 vbu}]]] \
        [list p MPC 4 2 vpf {vcas vpc1}] \
        [list p MPF 4 2 vpf [chain [rep 4 {vpf1 vpf}]]] \
        [list p MPA 4 2 vpf [chain [rep 2 {vpa1 vov}]]] \
        [list p MPB 4 2 vpf [chain [rep 2 {vpb1 vdr}]]]]
    set xe2 [devrow_at $XR $y2 $items]

    # vpf's switches above their devices
    rowband r1 $y1 4
    # kickb, chgb and pdb's PMOS at the left, near the joins and clamps that their inputs drive
    devrow $XR $y1 [list \
        [list p MKBP 0.84 0.15 kick {VDD kickb}] \
        [list p MCBP 0.84 0.15 chg {VDD chgb}] \
        [list p MPBP 0.84 0.15 pd {VDD pdb}]]
    set sw7 [list [list p SW7 1 0.15 n7 [chain [rep 10 {VDD vp7}]]]]
    devrow [over MP7 MP7 [devrow_w $sw7]] $y1 $sw7
    set sw0 [list [list p SW0A 1 0.15 VSS [chain [concat [rep 1 {vpc1 VDD}] [rep 4 {VDD vpf1}] [rep 2 {VDD vpa1}] [rep 2 {VDD vpb1}]]]] \
        [list p MZP 1 0.15 pdb {vpf VDD vpt}]]
    set xe1 [devrow [over MPC MPB [devrow_w $sw0]] $y1 $sw0]
    # the slope decoder's PMOS (n7 = NAND of the slope bits, c7 = NOT n7)
    set lg [list \
        [list p MNA2 0.84 0.15 slope2 {VDD n7}] \
        [list p MNA1 0.84 0.15 slope1 {VDD n7}] \
        [list p MNA0 0.84 0.15 slope0 {VDD n7}] \
        [list p MC7P 0.84 0.15 n7 {VDD c7}]]
    set xe1 [devrow [expr {$xe1 + $gap}] $y1 $lg]

    rowband r3 $y3 4
    set items [list \
        [list p MJCAS 1.5 0.15 kickb {vcas vcask}] \
        [list p MBX 4 2 vpfk [chain [rep 10 {vbuk vbx}]]] \
        [list p MPFX 4 2 vpfk [chain [rep 8 {vpfx vpfk}]]] \
        [list p MPCX 1 0.5 vpfk [chain [rep 16 {vpcx vcask}]]]]
    set xe3 [devrow_at $XR $y3 $items]

    rowband r4 $y4 4
    set mpua [chain [concat [rep 7 {vpu_0 vbu}] [rep 8 {vbu vpu_s2}] [rep 4 {vbu vpu_s1}] [rep 2 {vbu vpu_s0}]]]
    set mpub [chain [concat [rep 2 {vbu vpu_s0}] [rep 4 {vbu vpu_s1}] [rep 8 {vbu vpu_s2}] [rep 6 {vbu vpu_0}]]]
    set items [list \
        [list p MPUA 2 1 vpt $mpua] \
        [list p MPT 2 1 vpt [chain [rep 4 {vpt1 vpt}]]] \
        [list p MPUB 2 1 vpt $mpub 1]]
    set xe4 [devrow_at $XR $y4 $items]

    # the vpfk and vpt rows' switches between them
    rowband r3s $y3s 4
    set swb [list \
        [list p SWCA 1 0.15 chgb [chain [rep 10 {VDD vbx}]]] \
        [list p SWU 1 0.15 c7 [chain [rep 13 {VDD vpu_0}]]] \
        [list p SWS2 1 0.15 slope2 [chain [rep 16 {VDD vpu_s2}]]] \
        [list p SW0B 1 0.15 VSS [chain [concat [rep 8 {VDD vpfx}] [rep 4 {VDD vpt1}]]]] \
        [list p SWS1 1 0.15 slope1 [chain [rep 8 {VDD vpu_s1}]]] \
        [list p SWS0 1 0.15 slope0 [chain [rep 4 {VDD vpu_s0}]]] \
        [list p SWCB 1 0.15 chgb [chain [rep 4 {VDD vpcx}]]]]
    set xe5 [devrow [expr {$XR + 1.0}] $y3s $swb]
    set xr [expr {max($xe1, $xe2, $xe3, $xe4, $xe5)}]
    R nwell [expr {$XR - 0.5}] [expr {$y4 - 2.2}] [expr {$xr + 0.5}] [expr {$y1 + 1.7}]

    # NMOS: the joins and clamps at L0.15 next to the channel, the reference pair on vbdac (Mr
    # and the shadow's Mrx: one device), the tracking branch (Mdt, Mt, Mc, Mcr, W4 fingers at L2)
    rowband r5 $y5 4
    set items [list \
        [list n MJBU 2 0.15 kick {vbuk vbu}] \
        [list n MBG 1 0.15 chg {vbu vbg}] \
        [list n MZN 1 0.15 pd {vbg VSS vbu}] \
        [list n MZC 1 0.15 pd {VSS vcas}] \
        [list n MJCN 1 0.15 kick {vcas vcask}] \
        [list n MJPF 2 0.15 kick {vpfk vpf}] \
        [list n MRR 4 2 vbdac {vpf VSS vpfk VSS}] \
        [list n MDT 4 2 vth {VSS vth}] \
        [list n MT 4 2 vov {VSS vtd}] \
        [list n MC 4 2 vdr [chain [rep 4 {vtd vpt}]]] \
        [list n MCR 4 2 vdr [chain [rep 4 {vdk vdr}]]]]
    devrow $XR $y5 $items

    # the cascode bias diode Mcb beside its shadow Mcbx (W0.42 L4), and the small logic
    rowband r6 $y6 4
    set items [list \
        [list n MKBN 0.42 0.15 kick {kickb VSS}] \
        [list n MCBN 0.42 0.15 chg {chgb VSS}] \
        [list n MPBN 0.42 0.15 pd {pdb VSS}] \
        [list n MCB 0.42 4 vcas {VSS vcas}] \
        [list n MCBXA 0.42 4 vcask [chain [rep 8 {VSS vcask}]]] \
        [list n MC7N 0.42 0.15 n7 {c7 VSS}] \
        [list n MNB2 0.42 0.15 slope2 {n7 x71}] \
        [list n MNB1 0.42 0.15 slope1 {x71 x70}] \
        [list n MNB0 0.42 0.15 slope0 {x70 VSS}]]
    devrow $XR $y6 $items
    band r7 [around $y7 {0.8 -0.8 -1.6}]
    devrow [expr {$XR + 3 * ([dev_w 0.15 1] + $gap) + [dev_w 4 1] + $gap}] $y7 [list [list n MCBXB 0.42 4 vcask [chain [rep 8 {VSS vcask}]]]]
}

# ================= resistors =================
# Each one straight generator device of the schematic's W and L (LVS merges series resistors by
# summed length), standing, each end joining a row where its net already has a track. In the
# channel between the columns (under the spines): Rf (from the drivers' vddf track up to VDD's
# in the switch row between the vpfk and vpt rows) with Rbg above it (vbg's track in the array's
# row +1, vbu in row +4), and Rx (vth's in the lowest NMOS row, vov's at the top). Ry at the
# right edge, from vdk's track in the tracking row down to Cf's bottom plate (VSS), which a
# short metal3 reaches.
# bottom contact 1.625 um above the ring's lower edge, the top one l + 3.665
proc res_ends {name w l x yb} {
    res $name $w $l $x $yb
    return [list [expr {$x + $w / 2.0 + 0.565}] [expr {$yb + 1.625}] [expr {$yb + $l + 3.665}]]
}
if {[part res]} {
    set xq [expr {$AX + 20.4}]
    lassign [res_ends RF 0.35 50 $xq [expr {$yP - 0.8 - 1.625}]] xc cb ct
    use p
    hk vddf $xc $cb
    use r3s
    hk VDD $xc $ct
    lassign [res_ends RBG 0.35 15 $xq [expr {$yP - 0.8 + 53.6 + 2 * $gap}]] xc cb ct
    use u1
    hk vbg $xc $cb
    use u4
    hk vbu $xc $ct
    set xq [expr {$xq + 1.48 + $gap}]
    lassign [res_ends RX 0.69 47 $xq [expr {$y7 - 0.8 - 1.625}]] xc cb ct
    use r7
    hk vth $xc $cb
    use r1
    hk vov $xc $ct

    set xq [expr {max($XMAX, $XR + 62.58) + 1.2}]
    lassign [res_ends RY 0.69 39.14 $xq [expr {$y5 + 3.2 - 42.805}]] xc cb ct
    use r5
    hk vdk $xc $ct
    # the VSS end: via1, via2, then metal3 to Cf's bottom plate
    set RY_VSS [list $xc $cb]
}

# ================= MIM capacitors, side by side at the bottom right =================
# Cbu, Ccas, Cf. Each bottom plate (metal3) rises in a tab to a VSS track 1.6 um above the plate
# (capm.11 keeps other metal3 1.34 um from the cap); each top plate (metal4) rises past it to a
# via3 and a track of its own, higher. No track or spine crosses a cap; the tracks run left to
# the spines in the channel.
if {[part caps]} {
    set x $XR
    set k 0
    foreach {nm w net} {CBU 16 vbu CCAS 16 vcas CF 22 vddf} {
        lassign [mim $nm $w $w $x 0.5] cx cy sx hy
        set top [expr {$cy + $hy}]
        set yv [expr {$top + 2.4 + 0.8 * $k}]
        set xt [expr {$cx - 2.0}]
        R m4 [expr {$xt - 0.2}] $cy [expr {$xt + 0.2}] $yv
        v3 $xt $yv
        hk3 $net $xt $yv
        set xb [expr {$cx + 2.0}]
        R m3 [expr {$xb - 0.2}] [expr {$top - 0.1}] [expr {$xb + 0.2}] [expr {$top + 1.8}]
        hk3 VSS $xb [expr {$top + 1.6}]
        set xr [expr {$x + 2 * ($w / 2.0 + 0.93)}]
        # the cap layer lies 0.2 um inside the plate (1.66 um on the right, the bottom plate's
        # strip); route keeps its tracks 0.3 um more than this from the keep-out
        keep3 - [expr {$x + 0.2 - 1.1}] [expr {0.7 - 1.1}] [expr {$xr - 1.66 + 1.1}] [expr {$top - 0.2 + 1.1}]
        keep4 [expr {$x - 0.3}] 0.0 [expr {$xr + 0.3}] [expr {$yv + 0.5}]
        set x [expr {$xr + 1.5}]
        if {$nm eq "CCAS"} {set k 0} else {incr k}
    }
    # Ry's VSS end to Cf's plate (xr: Cf's right edge)
    if {[info exists RY_VSS]} {
        lassign $RY_VSS xc cb
        v1 $xc $cb
        v2 $xc $cb
        R m3 [expr {$xr - 0.5}] [expr {$cb - 0.2}] [expr {$xc + 0.2}] [expr {$cb + 0.2}]
    }
}

if {$parts eq "array"} {
    set PORTS {VSS vbg vbu vbuk c0 c1 c2 c3 c4 ch}
} else {
    set PORTS {VDD VSS vbdac slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short outp outn chg kick pd}
}
route
done offset_dac $out
quit -noprompt
