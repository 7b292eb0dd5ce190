# Extraction of the built row: a plain netlist for LVS, and one with wiring capacitance
cd build/layout
load skavo_store
flatten skavo_store_flat
load skavo_store_flat
select top cell
extract path ext
extract no resistance
extract all
ext2spice lvs
ext2spice -p ext -o skavo_store_lvs.spice skavo_store_flat
ext2spice cthresh 0
ext2spice -p ext -o skavo_store_pex.spice skavo_store_flat
quit -noprompt
