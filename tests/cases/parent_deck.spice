* a bench deck whose parent holds a kit device of its own
.include ../build/header.spice
.include ../build/cells.spice
.include mismatch_parent.spice
.end
