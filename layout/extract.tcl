# Quantizer core extraction

# Read the drawn core and flatten it
# Extracted in its hierarchy, a node shared with a subcell counted that cell's diffusion twice.
set build_dir build/layout
gds read $build_dir/qcore.gds
load qcore
flatten qcore_flat
load qcore_flat

# Extract devices and wiring capacitance in the kit's default style
# Magic's netlister reads the extraction from the working folder, so both are written there.
# Magic warns once for each of the eight dummies, whose source and drain are one net.
cd $build_dir
extract all

# Write one flat subcircuit; puffer.layout.netlist merges the halves afterwards
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge none
ext2spice -o qcore_magic.spice
puts "qcore: extracted into $build_dir/qcore_magic.spice"
quit -noprompt
