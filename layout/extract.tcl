# Flat capacitance extraction of one drawn cell, one device a finger, for layout/merge_fingers.py

# Run in the cell's own extraction folder, because Magic writes its .ext files into the working folder
set cell $env(CELL)

drc off
gds read ../$cell.gds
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

quit -noprompt
