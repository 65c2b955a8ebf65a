# offset_dac layout: the 5-bit offset-trim current DAC drawn with the kit's device generators.
# Run from the project's root; writes build/layout/offset_dac.gds.
# Floorplan (to be completed): unit array at the left, its cascodes, steering switches and gate
# drivers below it; the bias chain to the right; resistors and MIMs in columns of their own.

set out build/layout/offset_dac.gds
if {[info exists ::env(OD_OUT)]} {set out $::env(OD_OUT)}
# OD_PARTS draws a subset while debugging
set parts {array}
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
    global gap AY AX
    set L 3
    set pt 3.29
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
    set AY [list $y(-4) $y(4)]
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

if {[part array]} {
    unit_rows 0 30
}

if {[part array] && $parts eq "array"} {
    set PORTS {VSS vbg vbu vbuk c0 c1 c2 c3 c4 ch}
}
route
done offset_dac $out
quit -noprompt
