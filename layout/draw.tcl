# Run in Magic batch from the project root; every coordinate below is in microns.
snap internal
set output_dir [file normalize build/layout]
file mkdir $output_dir

set layout_dir [file dirname [file normalize [info script]]]
foreach file {helpers load cg_pair cs_pair mirror cmfb bias codina_lna} {
    source [file join $layout_dir $file.tcl]
}

# CELLS
# CELLS in the environment narrows the run to some of the drawn cells
set cells {load cg_pair cs_pair mirror cmfb bias codina_lna}
if {[info exists ::env(CELLS)]} {
    set cells $::env(CELLS)
}
if {[info exists ::env(EXTRACT)]} {
    if {[catch extract_codina_lna message]} {
        puts stderr "draw.tcl: extraction of codina_lna: $message"
        exit 1
    }
    quit -noprompt
}
# Magic's batch mode goes on after a failed command, so a failure must end the run itself.
foreach cell $cells {
    if {[catch {draw_$cell} message]} {
        puts stderr "draw.tcl: $cell: $message"
        exit 1
    }
}
quit -noprompt
