# The StrongARM comparator's geometry, shared by strongarm.tcl and eye_slicer.tcl, which set
# before sourcing it (after common.tcl):
#   cell, ports         the cell's name and its ports in the schematic's order
#   gnets               the nets with a spine at the right (the ports), left to right
#   outnet              the output inverter's net (cmp, mon)
#   clock_p, clock_n    {LEFT RIGHT}: the clock row's PMOS; the NMOS beside the tail
#   clock_p_levels, clock_n_levels, clock_spines   their track heights and local spines
#   pair                the input row's left half from the axis outwards, each {NAME W L NF G D S}
#                       (NAME takes a for the left half, b for the right)
#   pair_tracks         the input row's track heights about its centre line, {NET DY ...}
#   pair_shields        second tracks (no hooks) at {NET DY ...}, for the input tracks'
#                       neighbours to match
#   pair_inputs         the gate nets in pairs whose tracks are made one length ({inp inn} ...)
#   pair_twist          (optional) a pair of gate nets whose tracks swap heights on the axis
#
# Floorplan, bottom to top, all rows about one vertical axis (x = 0):
#   clock P      the clock buffer's (and gating logic's) PMOS
#   clock N      the tail Mt on the axis as two mirrored halves, the clock's NMOS beside it
#   input pair   common centroid with dummies at both ends
#   reset P      M9 M7 | M8 M10: the reset devices, M7's drain right under M3's
#   latch N      Mcan Mban M3 | M4 Mbbn Mcbn: the latch's NMOS, then the first (Mba) and
#                second (Mca) buffers
#   latch P      Mcap Mbap M5 | M6 Mbbp Mcbp: the latch's PMOS over its NMOS, each buffer's
#                PMOS over its NMOS (one n-well with the row above)
#   SR P         Mo2p Mo1p Mqpa Mqpb | Mqbpb Mqbpa Mo3p: the NAND latch, the output inverters
#   SR N         the same in NMOS (Mqn1 and Mqn2 in series)
# The right half of each row is the left half mirrored (outa <-> outb, di_p <-> di_n, ...), so
# each side of the comparator sees the same devices, wires and neighbours.
#
# Devices are cfet's (common.tcl): stripes of local interconnect with an li-to-metal1 contact
# only where a wire leaves, and gate contacts with short metal1 ears instead of bars and a
# jumper; on the isolated device this halves a drain's and a gate's own capacitance.
#
# Wiring. The nodes that set the comparator's speed and offset (tail, di_p, di_n, outa, outb,
# and the buffers' xa, xb) have no tracks or spines: each is a few straight wires between rows
# directly above one another. A drain or source stripe takes its via1 at the end facing the
# wire; vertical wires are metal2 from stripes and metal1 from gate ears, which reach through the
# guard rings' top and bottom sides (local interconnect only there). Between two rows:
#   clock N / pair     the tail's metal1 bus, the tail halves' drains (right under the pair's
#                      inner sources) and the pair's sources dropped to it
#   pair / reset P     di_n's and di_p's metal1 buses, twisted on the axis: the pair's drains,
#                      M9's and M10's, and M3's and M4's sources, which come down past the
#                      reset row
#   reset P / latch N  outa and outb straight up from M7 and M8 through M3 and M4 to M5 and M6;
#                      outb's cross (below)
#   latch N / latch P  outa's cross (below); the first buffers' gates from their drain lines,
#                      xa to the second buffers' gates; sa_n straight up
# The cross: outa from its drain line over outb's to M4's and M6's gate line, in metal3 just
# above the latch's NMOS row; outb from its drain line over outa's to M3's gate (a metal1 ear
# line down from it), in metal3 just below that row: each the other turned half round about the
# row's centre, at the same distance from its rings, so that both see the supplies alike.
# The ports, the supplies and the clock and SR latch's own nets keep the tracks (metal3, one a
# net in a row) and spines (metal4) of common.tcl. clkb's spine runs on the axis through the
# clock rows; the reset row's clkb comes up on two spines at mirrored places beyond the pair.
#
# Balance. On the extraction a millivolt of input is about 0.05 fF on one side of outa/outb or
# di_p/di_n (and a few hundredths of a femtofarad to clkb, which swings as the comparator starts).
# Two trims finish what the geometry cannot mirror: cross_trim (outa's cross is in the busier
# gap) and di_trim (the pair's inner and outer halves see different neighbours).

set X0 0.0
# space between neighbouring guard rings' centre lines: NMOS, PMOS (their wells merged)
set gap_n 0.6
set gap_p 1.0
# the latch's two rows line up their devices: one space for both
set gap_l 1.0
set xmax 0.0
set rows {}
# srow T LEVELS LEFT RIGHT ?K?: one mirrored row at the next height (levels LEVELS K), the
# right half hooked to the shields' heights (flip_levels); keeps the widest extent
proc srow {t levs left right {k ""}} {
    global X0 gap_n gap_p xmax rows
    levels $levs $k
    set yc [next_row $t [row_half $t [concat $left $right]]]
    set gap [expr {$t eq "n" ? $gap_n : $gap_p}]
    lassign [cmirror_row $t $X0 $yc $gap $left {} {}] x1
    flip_levels
    lassign [cmirror_row $t $X0 $yc $gap {} $right {}] - x2
    flip_levels
    shields
    set xmax [expr {max($xmax, $x2, -$x1)}]
    lappend rows [list $t $yc [row_half $t [concat $left $right]] $x1 $x2]
    return $yc
}
# ring_half T DEVS: the guard rings' half height (centre line) of a row of devices
proc ring_half {t devs} {expr {[row_half $t $devs] - 0.15}}
# xrow T YC TRACKS GAP LEFT RIGHT DIRS ?INNER?: a mirrored row of cfet devices (cmirror_row)
# centred at YC, its tracks at heights {NET DY ...} about YC; returns the highest track's height
# above YC
proc xrow {t yc tracks gap left right dirs {inner ""}} {
    global X0 xmax rows TY SHIELD ROW_TOP
    row $yc
    array unset TY
    array set TY $tracks
    set SHIELD {}
    lassign [cmirror_row $t $X0 $yc $gap $left $right $dirs $inner] x1 x2
    set xmax [expr {max($xmax, $x2, -$x1)}]
    set hh [row_half $t [concat $left $right]]
    lappend rows [list $t $yc $hh $x1 $x2]
    set top [tcl::mathfunc::max {*}[dict values $tracks]]
    set ROW_TOP [list [expr {$yc + $top + 0.2}] [expr {$yc + $hh}] $t]
    return $top
}
# the ports' spines are placed once the width is known; their order is fixed now
spines $gnets 0.0

# ================= clock rows =================
# The clock buffer drives clkb onto the axis; the tail's halves (W = 3, nf = 2 as two fingers)
# take it from both sides, their sources strapped to their rings.
srow p $clock_p_levels {*}$clock_p
set tail_l {Mta 1.5 0.15 1 clkb tail VSS}
set tail_r {Mtb 1.5 0.15 1 clkb tail VSS}
lassign $clock_n nl nr
set nl [linsert $nl 0 $tail_l]
set nr [linsert $nr 0 $tail_r]
# the clock N row as srow places it (its levels less tail, which has none)
set lv [lmap l $clock_n_levels {lsearch -all -inline -not -exact $l tail}]
levels $lv
set yclk [next_row n [row_half n [concat $nl $nr]]]
set tr {}
foreach {n y} [array get TY] {lappend tr $n $y}
# the tail halves' drains right under the pair's inner sources (M2a's, M2b's), clear of the drains
lassign [gring n [lindex $pair 0 2] 1] rxp
lassign [gring n 0.15 1] rxt
set int [expr {$gap_n / 2.0 + [gfet_width n [lindex $pair 0 2] 1] - $rxp - $rxt}]
set top_clk [xrow n $yclk $tr $gap_n $nl $nr {tail up} $int]
dict for {n xs} $clock_spines {lspine $n {*}$xs}
lspine clkb $X0
set yclkb [expr {$yclk + $TY(clkb)}]

# ================= input pair =================
# Common centroid (for the pair M1 M2: DUM M1a M2a | M2b M1b DUM); the dummies, as wide as a
# half, have gate, source and drain on VSS. The drains (inner stripes) go up to di_p's and
# di_n's buses, the sources (outer stripes) down to the tail's bus; each gate is hooked at its
# ear over or under the row, on the side of its track (pair_tracks).
set left {}
set right {}
# A twisted pair of gate nets (pair_twist, {inp inn}) has its tracks swapped between the halves:
# on the left each net runs on a local track of its own (NET_l), at its track's height; on the
# right the port's own track runs at the other net's height, on to its spine. So each input
# passes the drains' vias (over the row's centre line) on one half and the sources' (under it)
# on the other, and the two inputs see the tail's and di's swings alike.
if {![info exists pair_twist]} {set pair_twist {}}
set ptr $pair_tracks
foreach {a b} $pair_twist {
    dict set ptr ${a}_l [dict get $pair_tracks $a]
    dict set ptr ${b}_l [dict get $pair_tracks $b]
    dict set ptr $a [dict get $pair_tracks $b]
    dict set ptr $b [dict get $pair_tracks $a]
}
foreach dev $pair {
    lassign $dev name w l nf g d s
    set gl [expr {$g in $pair_twist ? "${g}_l" : $g}]
    set gs [expr {[dict get $ptr $gl] > 0 ? "top" : "bottom"}]
    lappend left [list ${name}a $w $l $nf $gl $d $s 1 $gs]
    set gs [expr {[dict get $ptr $g] > 0 ? "top" : "bottom"}]
    lappend right [list ${name}b $w $l $nf $g $d $s 1 $gs]
}
lassign [lindex $pair 0] - wd ld
lappend left [list DUMa $wd $ld 1 VSS VSS VSS 1]
lappend right [list DUMb $wd $ld 1 VSS VSS VSS 1]
# the tail's bus clear of the clock row's rings and tracks, the pair's rings and tracks clear of it
set rclk [ring_half n [concat $nl $nr]]
set rpair [ring_half n $left]
set ptr_lo [tcl::mathfunc::min {*}[dict values $pair_tracks] {*}[dict values $pair_shields]]
set yA [expr {$yclk + max($rclk, $top_clk + 0.2) + 0.3}]
set ypair [expr {$yA + max(0.3 + $rpair, 0.5 - $ptr_lo)}]
set top_pair [xrow n $ypair $ptr $gap_n $left $right {tail down di_p up di_n up} ""]
set xmax_pair [expr {[lindex $rows end 4] - 0.5}]
# clkb up to the reset row: two spines at mirrored places just beyond the pair row's ends, far
# from both di_p's and di_n's drains (a spine on the axis would pass the inner half of the pair,
# di_n's, closer than the outer, di_p's); the clock row's clkb track reaches out to them
set xck [expr {[lindex $rows end 4] + 0.8}]
set k [list clkb [format %.3f $yclkb]]
dict set TRK $k [expr {-$xck}]
dict set TRKR $k $xck
foreach x [list [expr {-$xck}] $xck] {v3 $x $yclkb}
lspine clkb_r [expr {-$xck}] $xck
lreach clkb_r $yclkb
foreach {n dy} $pair_shields {set top_pair [expr {max($top_pair, $dy)}]}
# every gate track from the row's left end, so that each crosses every drain and source alike;
# a shield (a second track) for each net of pair_shields
set xl [expr {-$xmax_pair}]
foreach ab $pair_inputs {
    if {[lindex $ab 0] in $pair_twist} continue
    foreach n $ab {dict set TRK [trk $n] [expr {min([dict get $TRK [trk $n]], $xl)}]}
    same_length {*}$ab
}
# the twist on the axis: a metal3 jog for the first net, a metal4 bridge over it for the second
set dtw 0.75
foreach {a b} $pair_twist {
    foreach n [list ${a}_l ${b}_l] {dict set TRK [trk $n] $xl}
    dict set TRKR [trk ${a}_l] 0.0
    dict set TRKR [trk ${b}_l] [expr {-$dtw}]
    dict set TRK [trk $a] 0.0
    dict set TRK [trk $b] $dtw
    set ya [expr {$ypair + $TY(${a}_l)}]
    set yb [expr {$ypair + $TY(${b}_l)}]
    R m3 -0.2 [expr {min($ya, $yb) - 0.2}] 0.2 [expr {max($ya, $yb) + 0.2}]
    v3 [expr {-$dtw}] $yb
    v3 $dtw $ya
    set ym [expr {($ya + $yb) / 2.0}]
    wv m4 [expr {-$dtw}] $yb $ym 0.4
    wh m4 $ym [expr {-$dtw}] $dtw 0.4
    wv m4 $dtw $ym $ya 0.4
}
foreach {n dy} $pair_shields {dict set TRK [list $n [format %.3f [expr {$ypair + $dy}]]] [dict get $TRK [trk $n]]}
bus tail $yA 0 0 [pins tail s]

# ================= reset P, latch N, latch P: heights =================
# pair / reset: the two di buses, 1.2 um between the rings (the reset row's n-well); likewise
# reset / latch N and latch N / latch P. (clkb_r: clkb's track in the reset row, on its own
# spines)
set rst_l {{M7 0.5 0.15 1 clkb_r outa VDD 0 bottom bottom} {M9 0.5 0.15 1 clkb_r di_p VDD 0 bottom bottom}}
set rst_r {{M8 0.5 0.15 1 clkb_r outb VDD 0 bottom bottom} {M10 0.5 0.15 1 clkb_r di_n VDD 0 bottom bottom}}
# (a gate contact only where the gate's wire leaves: M3, M4 both, the other NMOS top, PMOS bottom)
set ln_l {{M3 2 0.3 1 outb outa di_p 1} {Mban 0.84 0.15 1 outa xa VSS 0 top top} {Mcan 0.42 0.15 1 xa sa_n VSS 0 top top}}
set ln_r {{M4 2 0.3 1 outa outb di_n 1} {Mbbn 0.84 0.15 1 outb xb VSS 0 top top} {Mcbn 0.42 0.15 1 xb sb_n VSS 0 top top}}
set lp_l {{M5 2 0.3 1 outb outa VDD 1 bottom bottom} {Mbap 0.42 0.15 1 outa xa VDD 0 bottom bottom} {Mcap 0.84 0.15 1 xa sa_n VDD 0 bottom bottom}}
set lp_r {{M6 2 0.3 1 outa outb VDD 1 bottom bottom} {Mbbp 0.42 0.15 1 outb xb VDD 0 bottom bottom} {Mcbp 0.84 0.15 1 xb sb_n VDD 0 bottom bottom}}
set rrst [ring_half p [concat $rst_l $rst_r]]
set rln [ring_half n [concat $ln_l $ln_r]]
set rlp [ring_half p [concat $lp_l $lp_r]]
set ytop_pair [expr {$ypair + max($rpair, $top_pair + 0.2)}]
set yBn [expr {$ytop_pair + 0.3}]
set yBp [expr {$yBn + 0.5}]
set yrst [expr {max($ypair + $rpair + 1.5, $yBp + 0.3) + $rrst}]
set yln [expr {$yrst + $rrst + 1.5 + $rln}]
# the latch's cross either side of the NMOS row, at one distance from its rings: outb's below it
# (hb), outa's above it (hc); the first buffer's gate wires and xa higher (hi)
set hb [expr {$yln - $rln - 0.35}]
set hc [expr {$yln + $rln + 0.35}]
set hi [expr {$hc + 0.5}]
set ylp [expr {max($yln + $rln + 1.5, $hi + 0.3) + $rlp}]

# ================= reset P =================
# M7 | M8 next to the axis, each drain right under M3's and M4's (the inner stripes line up);
# M9 | M10 beyond, their drains down to the di buses. Tracks: VDD on the centre line (the
# rings), clkb below it.
lassign [gring p 0.15 1] rx7
lassign [gring n 0.3 1] rx3
set in7 [expr {$gap_l / 2.0 + $rx3 - $rx7}]
xrow p $yrst {VDD 0.0 clkb_r -0.85} $gap_p $rst_l $rst_r {outa up outb up di_p down di_n down} $in7

# ================= latch N and latch P =================
# M3 | M4 on the axis, M5 | M6 over them; each buffer's NMOS and PMOS one over the other.
# Tracks: the supply on the centre line (the rings), sa_n's over Mcap's drain.
xrow n $yln {VSS 0.0} $gap_l $ln_l $ln_r \
    {outa both outb both di_p both di_n both xa up xb up sa_n up sb_n up}
xrow p $ylp {VDD 0.0 sa_n 0.75 sb_n 0.75} $gap_l $lp_l $lp_r \
    {outa down outb down xa down xb down sa_n down sb_n down}
# sa_n's spine up to the SR latch, clear of the latch's own
foreach {n dv xs} {sa_n Mcap -4.3 sb_n Mcbp 4.3} {
    lassign [lindex [pins $n s $dv] 0] x y
    hook $n $x $y
    lspine $n $xs
}
lpair sa_n sb_n

# ================= the direct wires =================
# di_p and di_n: two buses of one span, twisted on the axis (di_p high on the left and low on the
# right, di_n the other way), so that each side's drops and the rows above and below see both
# nets alike; M3's and M4's lines come down to the high ones. At the twist di_p jogs down in
# metal1 and di_n crosses it in metal2 (this way round the twist's extra wire goes to di_n, the
# lighter of the two).
set xs {}
foreach n {di_p di_n} {foreach p [pins $n s] {lappend xs [expr {abs([lindex $p 0])}]}}
set xd [tcl::mathfunc::max {*}$xs]
set dt 0.37
# The pair's outer halves (di_p's drains) and inner ones (di_n's) do not see the same
# neighbours; di_trim (um) runs di_n's buses on past the last drop at both ends (di_p's, if
# negative), so that the two carry the same capacitance on the extraction.
if {![info exists di_trim]} {set di_trim 0.17}
foreach {n lo hd} {di_n M2 M4 di_p M1 M3} {
    set pl [concat [pins $n s [list ${lo}a ${lo}b ${lo}ta ${lo}tb M9 M10]] \
        [list [lindex [lsort -real -index 1 [pins $n s $hd]] 0]]]
    foreach side {-1 1} {
        set up [expr {($n eq "di_p") == ($side < 0)}]
        set y [expr {$up ? $yBp : $yBn}]
        set ps [lmap p $pl {if {[lindex $p 0] * $side > 0} {set p} else continue}]
        set xe [expr {($n eq "di_n") ? $side * $dt : 0.0}]
        set xo [expr {$side * ($xd + ($n eq "di_n" ? max($di_trim, 0.0) : max(-$di_trim, 0.0)))}]
        bus $n $y $xo $xe $ps
    }
}
wv m1 0.0 $yBn $yBp
v1 [expr {-$dt}] $yBn
v1 $dt $yBp
wh m2 $yBn [expr {-$dt}] $dt
wv m2 $dt $yBn $yBp
# outa, outb: one line from M7 up to M3 and on to M5 (M8, M4, M6)
foreach n {outa outb xa xb sa_n sb_n} {column $n [lindex [lindex [pins $n s] 0] 0]}
# di_p's and di_n's stubs up from M3's and M4's sources into the gap above, past hc: outa's cross
# there passes over di_n's as outb's below passes over di_p's line (no load but their own wire)
foreach {n d} {di_p M3 di_n M4} {
    lassign [lindex [lsort -real -index 1 [pins $n s $d]] end] x y
    wv m2 $x $y [expr {$hc + 0.2}]
}
# gate lines: metal1 from each NMOS gate's top ear to the PMOS gate's bottom ear over it; M3's
# and M4's bottom ears also reach down to hb
foreach {n up dn} {outb M3 M5 outa M4 M6 outa Mban Mbap outb Mbbn Mbbp xa Mcan Mcap xb Mcbn Mcbp} {
    set pu [lindex [pins $n g $up] 0]
    set pd [lindex [pins $n g $dn] 0]
    foreach p [pins $n g $up] {if {[lindex $p 1] > [lindex $pu 1]} {set pu $p}}
    foreach p [pins $n g $dn] {if {[lindex $p 1] < [lindex $pd 1]} {set pd $p}}
    wv m1 [lindex $pu 0] [lindex $pu 1] [lindex $pd 1] 0.2
}
foreach {n d} {outb M3 outa M4} {
    set p [lindex [lsort -real -index 1 [pins $n g $d]] 0]
    wv m1 [lindex $p 0] [lindex $p 1] $hb 0.2
}
# the cross, in metal3, each net from its drain line over the other's to the gate line beyond:
# outa above the NMOS row to M4's and M6's gates, outb below it to M3's, a half turn of outa's.
# The gap above the NMOS row is the busier one (the buffers' wires), which shields outa's cross:
# outa's runs on past M4's gate line by cross_trim, so that outa and outb carry the same
# capacitance on the extraction.
if {![info exists cross_trim]} {set cross_trim 0.68}
foreach {n y g t} [list outa $hc M4 $cross_trim outb $hb M3 0.0] {
    set xg [lindex [lindex [pins $n g $g] 0] 0]
    set xd [lindex [lindex [pins $n s [expr {$n eq "outa" ? "M3" : "M4"}]] 0] 0]
    R m3 [expr {min($xg, $xd) - 0.2}] [expr {$y - 0.15}] [expr {max($xg, $xd) + 0.2 + $t}] [expr {$y + 0.15}]
    v1 $xg $y
    v2 $xg $y
    v2 $xd $y
}
# each side's drain line to its first buffer's gate line (outa to Mban's and Mbap's), and xa from
# its drain line to the second buffer's gate line, all at hi
foreach {n b d} {outa Mban M3 outb Mbbn M4 xa Mcan Mban xb Mcbn Mbbn} {
    set xg [lindex [lindex [pins $n g $b] 0] 0]
    set xd [lindex [lindex [pins $n s $d] 0] 0]
    wh m2 $hi $xd $xg
    v1 $xg $hi
}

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
# the output's spine 2 um from its neighbours (on the cell's whole height it would otherwise
# carry several femtofarads of its neighbours' spines)
set i [lsearch $gnets $outnet]
foreach n [lrange $gnets [expr {$i + 1}] end] {set SX($n) [expr {$SX($n) + 1.2}]}
lassign $ROW_TOP ytop
file mkdir build/layout
finish_local $cell build/layout/$cell.gds -0.5 [expr {$ytop + 1.5}] $ports
