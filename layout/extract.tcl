# Flat capacitance extraction of the drawn core, one device a finger, for layout/merge_fingers.py

# Magic writes the .ext files into the working folder, so the run moves into the build folder
set outdir [file normalize build/layout]
cd $outdir

foreach cell {quad gm_pair} {
    drc off
    gds read $cell.gds
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o ${cell}_fingers.spice
}

quit -noprompt
