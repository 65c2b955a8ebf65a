# eye_slicer layout: the eye monitor's comparator drawn with the kit's device generators.
# Run from the project's root; writes build/layout/eye_slicer.gds.
# Floorplan (layout/slicer_core.tcl, the data comparator's geometry), bottom to top: the clock
# gating's PMOS; the tail on the axis with the gating's NMOS beside it; the input and threshold
# pairs in one common-centroid row; the reset PMOS; the latch's NMOS with the two buffers; the
# latch's PMOS with the buffers' PMOS; the SR latch and output inverters (PMOS, then NMOS).
# The gating logic (mon_en latched while clk is low, then NAND with clk) sits in the two clock
# rows, which are wide enough for it; only its clkb buffer Mc2 is next to the axis.

cellname rename (UNNAMED) eye_slicer
source layout/common.tcl
set cell eye_slicer
set ports {VDD VSS clk mon_en inp inn thp thn mon}
# the thresholds between the two supplies, the inputs apart with mon_en (static while the monitor
# runs) between them, each with quiet neighbours; the output and the clock away from them. The
# inputs' spines rise from the bottom edge, where they are labelled, only to the pair's tracks.
set gnets {mon clk VDD thn thp VSS inn mon_en inp}
set LOW_PORTS {inp inn}
set outnet mon

# Clock rows. Left of the axis the clock path: Mc2 (clk_n -> clkb) next to the axis, the NAND
# Mg (clk, en_l -> clk_n), then en_l's inverter Mli. Right of it the enable latch: the feedback
# inverter Mf (en_l -> en_n, clocked), the input inverter Ml (mon_en -> en_n, clocked), the clock
# inverter Mk (clk -> clkd_n). Series pairs share their middle stripe's track.
set clock_p {
    {{Mc2p 2 0.15 1 clk_n clkb VDD} {Mg1p 1 0.15 1 clk clk_n VDD}
     {Mg2p 1 0.15 1 en_l clk_n VDD} {Mlip 0.84 0.15 1 en_n en_l VDD}}
    {{Mf1p 0.84 0.15 1 en_l VDD f1p} {Mf2p 0.84 0.15 1 clkd_n f1p en_n}
     {Ml2p 0.84 0.15 1 clk en_n l1p} {Ml1p 0.84 0.15 1 mon_en l1p VDD}
     {Mk1p 0.84 0.15 1 clk clkd_n VDD}}
}
set clock_p_levels {VDD clk en_n {en_l clkd_n} {clk_n mon_en} {clkb f1p l1p}}
set clock_n {
    {{Mc2n 1 0.15 1 clk_n clkb VSS} {Mg1n 1 0.15 1 clk clk_n gx}
     {Mg2n 1 0.15 1 en_l gx VSS} {Mlin 0.42 0.15 1 en_n en_l VSS}}
    {{Mf1n 0.42 0.15 1 en_l VSS f1n} {Mf2n 0.42 0.15 1 clk f1n en_n}
     {Ml2n 0.42 0.15 1 clkd_n en_n l1n} {Ml1n 0.42 0.15 1 mon_en l1n VSS}
     {Mk1n 0.42 0.15 1 clk clkd_n VSS}}
}
# the inner nodes of the series pairs share the tail's height
set clock_n_levels {VSS clk en_n {en_l clkd_n} {clk_n mon_en} clkb {tail gx f1n l1n}}
set clock_spines {clk_n -4.2 en_l -7.6 en_n 1.8 clkd_n 9.8}

# M1, M2, M1t, M2t (W = 1.8 each) as halves: DUM M1t M2t M1 M2 | M2 M1 M2t M1t DUM, so the
# input pair and the threshold pair are each common-centroid about the axis
set pair {{M2 0.9 0.3 1 inn di_n tail} {M1 0.9 0.3 1 inp di_p tail}
          {M2t 0.9 0.3 1 thp di_n tail} {M1t 0.9 0.3 1 thn di_p tail}}
# the gates' tracks between the drains' vias (over the centre line) and the sources' (under it),
# each pair at mirrored heights; VSS's over them and its shield under them (the monitor's
# threshold, hundreds of millivolts, does not need the data comparator's twist)
set pair_tracks {VSS 1.8 inn -0.36 inp 0.36 thp -1.08 thn 1.08}
set pair_shields {VSS -1.8}
set pair_inputs {{inp inn} {thn thp}}

source layout/slicer_core.tcl
quit -noprompt
