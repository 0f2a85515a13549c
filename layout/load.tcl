# LOAD
# one straight 1.41 um resistor, outp at the top, outn at the bottom, its guard ring on vss
proc draw_load {} {
    load load -silent
    device sky130_fd_pr__res_high_po_1p41 {l 8.5 viagt 100 viagb 100}
    # Each head comes up to a metal2 pad: Magic's hierarchical extraction joins the macro's
    # straps to plain metal, not to metal drawn over a child's contact array.
    foreach y {5.6 -5.6} {
        via_at via1 0 $y
        strap metal2 -0.6 [expr {$y - 0.6}] 0.6 [expr {$y + 0.6}]
    }
    pin outp metal1 -0.6 5.0 0.6 6.2
    pin outn metal1 -0.6 -6.2 0.6 -5.0
    pin vss metal1 -1.2 6.8 1.2 7.0
    write_cell load
}
