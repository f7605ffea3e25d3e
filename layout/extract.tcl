# Merged extraction of one drawn block

crashbackups stop
drc off
set cell $env(CELL)
gds read build/layout/$cell.gds
load $cell
select top cell
expand

# Flatten, so that units in different rows merge
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Extract capacitance only, with the .ext files in build/layout
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all

# Write parallel units with equal terminals as one device with M, as LVS merges them
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${cell}_flat.spice
quit -noprompt
