# ------------------------------------------------------------
# comparator_rc.tcl  RC extraction of the drawn comparator
# ------------------------------------------------------------

# Run from build/rc. The cell is flattened first, since extresist
# follows the nets of one cell only.
snap internal
drc off
gds read ../layout/hysteretic_comparator.gds
load hysteretic_comparator
flatten comparator_flat
load comparator_flat
select top cell

extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all

ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o comparator_rc.spice
quit -noprompt
