# The StrongARM comparator's geometry, shared by strongarm.tcl and eye_slicer.tcl, which set
# before sourcing it (after common.tcl):
#   cell, ports         the cell's name and its ports in the schematic's order
#   gnets               the nets with a spine at the right (the ports), left to right
#   outnet              the output inverter's net (cmp, mon)
#   clock_p, clock_n    {LEFT RIGHT}: the clock row's PMOS; the NMOS beside the tail (mirror_row)
#   clock_p_levels, clock_n_levels, clock_spines   their track heights and local spines
#   pair, pair_levels   the input row's left half from the axis outwards, each {NAME W L NF G D S}
#                       (NAME takes a for the left half, b for the right); its track heights
#   pair_inputs         the gate nets in pairs whose tracks are made one length ({inp inn} ...)
#
# Floorplan, bottom to top, all rows about one vertical axis (x = 0):
#   clock P      the clock buffer's (and gating logic's) PMOS
#   clock N      the tail Mt on the axis as two mirrored halves, the clock's NMOS beside it
#   input pair   common centroid with dummies at both ends
#   latch N      Mcan Mban M3 | M4 Mbbn Mcbn: the latch's NMOS, then the first (Mba) and
#                second (Mca) buffers
#   latch P      Mcap Mbap M7 M5 M9 | M10 M6 M8 Mbbp Mcbp (one n-well with the row above)
#   SR P         Mo2p Mo1p Mqpa Mqpb | Mqbpb Mqbpa Mo3p: the NAND latch, the output inverters
#   SR N         the same in NMOS (Mqn1 and Mqn2 in series)
# The rows grow from the axis outwards, the nodes that set the comparator's speed (tail, di_p,
# di_n, outa, outb) on the devices nearest to it.
# The right half of each row is the left half mirrored (outa <-> outb, di_p <-> di_n, ...), so
# each side of the comparator sees the same devices, wires and neighbours. clkb runs on a spine
# on the axis from its buffer up to the reset devices, past the tail's gates, so it couples
# alike to both sides. The internal nodes stay local: short tracks over their own devices and
# metal4 spines between rows at mirrored places, near the devices they join; only the ports
# and supplies reach the spines at the right.
# Track heights in each row: a differential pair of nets at mirrored heights about the row's
# centre line (outa below, outb above), between a net's track and its shield (=NET) at mirrored
# heights too; the right half's devices hook to the shield, so that the stubs on either side
# run alike, and the hooked supply is next to the centre line, where its stubs cross nothing.
# Measured on the extraction, each differential pair's wiring matches within 1 to 3%.

set X0 0.0
# space between neighbouring guard rings: NMOS, PMOS (their wells merged)
set gap_n 0.6
set gap_p 1.0
set xmax 0.0
set rows {}
# srow T LEVELS LEFT RIGHT ?K?: one mirrored row at the next height (levels LEVELS K), the
# right half hooked to the shields' heights (flip_levels); keeps the widest extent
proc srow {t levs left right {k ""}} {
    global X0 gap_n gap_p xmax rows
    levels $levs $k
    set yc [next_row $t [row_half $t [concat $left $right]]]
    set gap [expr {$t eq "n" ? $gap_n : $gap_p}]
    lassign [mirror_row $t $X0 $yc $gap $left {}] x1
    flip_levels
    lassign [mirror_row $t $X0 $yc $gap {} $right] - x2
    flip_levels
    shields
    set xmax [expr {max($xmax, $x2, -$x1)}]
    lappend rows [list $t $yc [row_half $t [concat $left $right]] $x1 $x2]
    return $yc
}
# the ports' spines are placed once the width is known; their order is fixed now
spines $gnets 0.0

# ================= clock rows =================
# The clock buffer drives clkb onto the axis; the tail's halves (W = 3, nf = 2 as two fingers)
# take it from both sides, their drains next to the axis.
srow p $clock_p_levels {*}$clock_p
set tail_l {Mta 1.5 0.15 1 clkb tail VSS}
set tail_r {Mtb 1.5 0.15 1 clkb tail VSS}
lassign $clock_n nl nr
srow n $clock_n_levels [linsert $nl 0 $tail_l] [linsert $nr 0 $tail_r]
dict for {n xs} $clock_spines {lspine $n {*}$xs}
lspine clkb $X0
# the tail's spines at mirrored places, one each side of clkb's, clear of the pair's gate hooks
lspine tail -2.5 2.5

# ================= input pair =================
# Common centroid (for the pair M1 M2: DUM M1a M2a | M2b M1b DUM); the dummies, as wide as a
# half, have gate, source and drain on VSS. di_p's and di_n's tracks are made one span, and each
# pair of gate tracks one length, so both sides of the comparator load alike. di_p's and di_n's
# spines stand between the pair's drains and M3's and M4's sources, right over M9 and M10.
set left {}
set right {}
foreach dev $pair {
    lassign $dev name w l nf g d s
    lappend left [list ${name}a $w $l $nf $g $d $s]
    lappend right [list ${name}b $w $l $nf $g $d $s]
}
lassign [lindex $pair 0] - wd ld
lappend left [list DUMa $wd $ld 1 VSS VSS VSS]
lappend right [list DUMb $wd $ld 1 VSS VSS VSS]
srow n $pair_levels $left $right
set ROW_TOP_Y [expr {[lindex $ROW_TOP 0] - 0.2}]
same_span di_p di_n
foreach ab $pair_inputs {same_length {*}$ab}
# the tail's spines, which come up from below, reach past the row's top: they cross every
# track of the row (di_n's and di_p's alike)
lreach tail $ROW_TOP_Y
lspine di_p -1.3
lspine di_n 1.3
lpair di_p di_n

# ================= latch N =================
# M3 | M4 on the axis (cross-coupled through the outa and outb tracks, which cross the axis),
# then each side's buffer Mba (outa -> xa) and Mca (xa -> sa_n), so that outa and outb see the
# same load and wire. outa's and outb's spines stand between M3's drain and Mba's gate.
srow n {{sa_n sb_n} outa VSS =VSS outb {di_p di_n xa xb}} {
    {M3 2 0.3 1 outb outa di_p} {Mban 0.84 0.15 1 outa xa VSS} {Mcan 0.42 0.15 1 xa sa_n VSS}
} {
    {M4 2 0.3 1 outa outb di_n} {Mbbn 0.84 0.15 1 outb xb VSS} {Mcbn 0.42 0.15 1 xb sb_n VSS}
}
lspine outa -2.1
lspine outb 2.1
lpair outa outb
lspine xa -7.0
lspine xb 7.0
lpair xa xb

# ================= latch P =================
# The di reset devices M9 | M10 next to the axis, over M3 | M4's sources; the latch's loads
# M5 | M6 and the out reset devices M7 | M8 beyond, then the buffers' PMOS. clkb between outa
# and outb's tracks, with its shield, at mirrored heights. sa_n's spine runs from Mca up to the
# SR latch's set input.
srow p {{di_p di_n xa xb} outa clkb VDD =VDD =clkb outb {sa_n sb_n}} {
    {M9 0.5 0.15 1 clkb di_p VDD} {M5 2 0.3 1 outb outa VDD} {M7 0.5 0.15 1 clkb outa VDD}
    {Mbap 0.42 0.15 1 outa xa VDD} {Mcap 0.84 0.15 1 xa sa_n VDD}
} {
    {M10 0.5 0.15 1 clkb di_n VDD} {M6 2 0.3 1 outa outb VDD} {M8 0.5 0.15 1 clkb outb VDD}
    {Mbbp 0.42 0.15 1 outb xb VDD} {Mcbp 0.84 0.15 1 xb sb_n VDD}
} 4
lspine sa_n -4.3
lspine sb_n 4.3
lpair sa_n sb_n

# ================= SR latch =================
# The two NANDs mirrored, their cross-coupled gates next to the axis; the set inputs (sa_n,
# sb_n) one place out, the output inverter (q -> q_n -> outnet) on q's side and its load twin
# (qb -> qb_n) on qb's, so that q and qb see the same load.
srow p [list {q_n qb_n sa_n sb_n} q VDD =VDD qb $outnet] [list \
    {Mqpb 0.84 0.15 1 qb q VDD} {Mqpa 0.84 0.15 1 sa_n q VDD} {Mo1p 0.84 0.15 1 q q_n VDD} \
    [list Mo2p 1.68 0.15 1 q_n $outnet VDD]] {
    {Mqbpb 0.84 0.15 1 q qb VDD} {Mqbpa 0.84 0.15 1 sb_n qb VDD} {Mo3p 0.84 0.15 1 qb qb_n VDD}
}
srow n [list {q_x qb_x} q VSS =VSS qb {q_n qb_n sa_n sb_n} $outnet] [list \
    {Mqn2 0.84 0.15 1 qb VSS q_x} {Mqn1 0.84 0.15 1 sa_n q_x q} {Mo1n 0.42 0.15 1 q q_n VSS} \
    [list Mo2n 0.84 0.15 1 q_n $outnet VSS]] {
    {Mqbn2 0.84 0.15 1 q VSS qb_x} {Mqbn1 0.84 0.15 1 sb_n qb_x qb} {Mo3n 0.42 0.15 1 qb qb_n VSS}
} 3
lspine q -1.3
lspine qb 1.3
lpair q qb
lspine q_n -6.8
lspine qb_n 6.8
lpair q_n qb_n

# ================= n-wells, spines, ports =================
# One well a PMOS row, or a run of adjacent PMOS rows, 0.2 um beyond the rings (the generator's
# own wells would violate nwell.2a between neighbours). The ports' spines 1.2 um right of the
# widest row; the ports are labelled at their tops.
set run {}
foreach r [concat $rows {{n 0 0 0 0}}] {
    lassign $r t yc hh
    if {$t eq "p"} {lappend run $r; continue}
    if {[llength $run]} {
        lassign [lindex $run 0] - y1 h1
        lassign [lindex $run end] - y2 h2
        set x1 [tcl::mathfunc::min {*}[lmap r $run {lindex $r 3}]]
        set x2 [tcl::mathfunc::max {*}[lmap r $run {lindex $r 4}]]
        R nwell [expr {$x1 - 0.6}] [expr {$y1 - $h1 - 0.2}] [expr {$x2 + 0.6}] [expr {$y2 + $h2 + 0.2}]
        set run {}
    }
}
spines $gnets [expr {$xmax + 1.2}]
lassign $ROW_TOP ytop
file mkdir build/layout
finish_local $cell build/layout/$cell.gds -0.5 [expr {$ytop + 1.5}] $ports
