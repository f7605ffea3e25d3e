# IDAC merged extraction

crashbackups stop
drc off
gds read build/layout/idac.gds
load idac
select top cell
expand

# Flatten, so that units in different rows merge
flatten idac_flat
load idac_flat
select top cell

# Extract capacitance only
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
ext2spice -o build/layout/idac_flat.spice
quit -noprompt
