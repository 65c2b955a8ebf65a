# strongarm layout: the data comparator drawn with the kit's device generators.
# Run from the project's root; writes build/layout/strongarm.gds.
# Floorplan (layout/slicer_core.tcl), bottom to top: clock PMOS; the tail on the axis with the
# clock NMOS beside it; the input pair in common centroid; the reset PMOS; the latch's NMOS with
# the two buffers; the latch's PMOS with the buffers' PMOS; the SR latch and output inverters
# (PMOS, then NMOS). Every row is mirror-symmetric about the pair's axis, but for the clock
# buffer and the output inverter, which have one side each. tail, di_p, di_n, outa, outb, xa and
# xb are wired directly between rows; the rest on tracks and spines.

cellname rename (UNNAMED) strongarm
source layout/common.tcl
set cell strongarm
set ports {VDD VSS clk inp inn cmp}
# the inputs apart, VSS between them, each beside a supply; the output first, apart from the
# others. The inputs' spines rise from the bottom edge, where they are labelled, only to the pair's
# tracks: each input then carries a third of the cell's height of spine, not all of it (the
# equalizer's outputs drive them).
set gnets {cmp clk VDD inn VSS inp}
set LOW_PORTS {inp inn}
set outnet cmp

# Clock buffer clk -> clk_n -> clkb: Mc1 left of the axis, Mc2 right of it, Mc2's drain next to
# clkb's spine.
set clock_p {
    {{Mc1p 1 0.15 1 clk clk_n VDD}}
    {{Mc2p 2 0.15 1 clk_n clkb VDD}}
}
set clock_p_levels {VDD clk clk_n clkb}
set clock_n {
    {{Mc1n 0.5 0.15 1 clk clk_n VSS}}
    {{Mc2n 1 0.15 1 clk_n clkb VSS}}
}
set clock_n_levels {VSS clk clk_n clkb tail}
set clock_spines {clk_n -1.0}

# M1 and M2 (W = 3.6, nf = 2) as halves of one finger each
set pair {{M2 1.8 0.3 1 inn di_n tail} {M1 1.8 0.3 1 inp di_p tail}}
# the gates' tracks at their contacts' heights (W / 2 + 0.275 from the centre line), one over
# the row and one under it, swapped on the axis (pair_twist); VSS's under them and its shield
# over them, clear of the twist
set pair_tracks {VSS -1.975 inn -1.175 inp 1.175}
set pair_shields {VSS 1.975}
set pair_twist {inp inn}
set pair_inputs {{inp inn}}

source layout/slicer_core.tcl
quit -noprompt
