# Overlapping devices in the lowpass schematic

MREF_CASC was first placed on the same grid point as MREF_SINK. xschem joins pins that touch, so the two devices shared their gate and drain labels, one netlist run failed and the next produced a lowpass with no envelope at all. Every device of the three AGC schematics now has a spot of its own, and no two pin labels share a point.
